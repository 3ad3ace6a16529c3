v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {third-order loop filter} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {iopin.sym} -300 40 0 0 {name=p2 lab=c1}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {filter} -60 20 0 0 0.4 0.4 {}
C {asap7/res.sym} 0 100 0 0 {name=R1 value=1.72k scale=rscale}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=c1}
T {zero at 1.3 MHz with C1, 1.72k keeps R1 noise low for jitter_low} -60 145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 100 0 0 {name=C1 value=73p scale=cscale}
C {lab_pin.sym} 260 70 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 260 130 0 0 {name=l4 lab=vss}
T {integrating capacitor, 73 pF for the zero with 1.72k} 200 145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 100 0 0 {name=C2 value=1.5p scale=cscale}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=in}
C {lab_pin.sym} 520 130 0 0 {name=l6 lab=vss}
T {ripple pole, 1.5 pF with R1 and C1} 460 145 0 0 0.2 0.2 {}
C {asap7/res.sym} 780 100 0 0 {name=R3 value=1.5k scale=rscale}
C {lab_pin.sym} 780 70 0 0 {name=l7 lab=in}
C {lab_pin.sym} 780 130 0 0 {name=l8 lab=out}
T {third pole, 1.5k keeps R3 noise low for jitter_low} 720 145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 100 0 0 {name=C3 value=c3 scale=cscale}
C {lab_pin.sym} 1040 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} 1040 130 0 0 {name=l10 lab=vss}
T {450 fF with the 19 fF vco input, C3/C2 0.3} 980 145 0 0 0.2 0.2 {}
T {wire loads} -60 240 0 0 0.4 0.4 {}
C {asap7/cap.sym} 0 320 0 0 {name=Cw1 value=cwire scale=1}
C {lab_pin.sym} 0 290 0 0 {name=l11 lab=in}
C {lab_pin.sym} 0 350 0 0 {name=l12 lab=vss}
C {asap7/cap.sym} 120 320 0 0 {name=Cw2 value=cwire scale=1}
C {lab_pin.sym} 120 290 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 120 350 0 0 {name=l14 lab=vss}
C {asap7/cap.sym} 240 320 0 0 {name=Cw3 value=cwire scale=1}
C {lab_pin.sym} 240 290 0 0 {name=l15 lab=out}
C {lab_pin.sym} 240 350 0 0 {name=l16 lab=vss}
