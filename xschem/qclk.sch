v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qclk.sch  complementary clock generator, not gated} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -260 0 0 {name=p2 lab=ck}
C {opin.sym} -300 -220 0 0 {name=p3 lab=ckb}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vss}
T {True path} -100 -100 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=in}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=vss}
T {pass gate, delay equal to the inverter's} 40 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 2 1 {name=l5 lab=t}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 30 2 1 {name=l7 lab=in}
C {lab_pin.sym} 320 0 2 1 {name=l8 lab=vdd}
T {pass gate, delay equal to the inverter's} 340 -10 0 0 0.2 0.2 {}
T {Complement path} -100 300 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N3 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 370 2 1 {name=l9 lab=c}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 430 2 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 2 1 {name=l12 lab=vdd}
T {sized with the pass gate so ck meets ckb} 40 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 400 0 0 {name=N4 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 370 2 1 {name=l13 lab=c}
C {lab_pin.sym} 280 400 0 0 {name=l14 lab=in}
C {lab_pin.sym} 320 430 2 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 400 2 1 {name=l16 lab=vss}
T {sized with the pass gate so ck meets ckb} 340 390 0 0 0.2 0.2 {}
T {Cross-coupled alignment} -100 700 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 770 2 1 {name=l17 lab=c}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=t}
C {lab_pin.sym} 20 830 2 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 2 1 {name=l20 lab=vdd}
T {weak, pulls the crossings together} 40 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 800 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 770 2 1 {name=l21 lab=c}
C {lab_pin.sym} 280 800 0 0 {name=l22 lab=t}
C {lab_pin.sym} 320 830 2 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 800 2 1 {name=l24 lab=vss}
T {weak, pulls the crossings together} 340 790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 770 2 1 {name=l25 lab=t}
C {lab_pin.sym} 580 800 0 0 {name=l26 lab=c}
C {lab_pin.sym} 620 830 2 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 800 2 1 {name=l28 lab=vdd}
T {weak, pulls the crossings together} 640 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 800 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 770 2 1 {name=l29 lab=t}
C {lab_pin.sym} 880 800 0 0 {name=l30 lab=c}
C {lab_pin.sym} 920 830 2 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 800 2 1 {name=l32 lab=vss}
T {weak, pulls the crossings together} 940 790 0 0 0.2 0.2 {}
T {Clock drivers} -100 1100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=N9 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 1170 2 1 {name=l33 lab=ck}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=c}
C {lab_pin.sym} 20 1230 2 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 1200 2 1 {name=l36 lab=vdd}
T {eight latch clock gates, equal on both} 40 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1200 0 0 {name=N10 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 1170 2 1 {name=l37 lab=ck}
C {lab_pin.sym} 280 1200 0 0 {name=l38 lab=c}
C {lab_pin.sym} 320 1230 2 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 1200 2 1 {name=l40 lab=vss}
T {eight latch clock gates, equal on both} 340 1190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1200 0 0 {name=N11 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 620 1170 2 1 {name=l41 lab=ckb}
C {lab_pin.sym} 580 1200 0 0 {name=l42 lab=t}
C {lab_pin.sym} 620 1230 2 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 1200 2 1 {name=l44 lab=vdd}
T {eight latch clock gates, equal on both} 640 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1200 0 0 {name=N12 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 920 1170 2 1 {name=l45 lab=ckb}
C {lab_pin.sym} 880 1200 0 0 {name=l46 lab=t}
C {lab_pin.sym} 920 1230 2 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 1200 2 1 {name=l48 lab=vss}
T {eight latch clock gates, equal on both} 940 1190 0 0 0.2 0.2 {}
T {Wire loads} -100 1500 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 1600 0 0 {name=Cw1 value=cwire scale=1}
C {lab_pin.sym} 0 1570 0 0 {name=l49 lab=in}
C {lab_pin.sym} 0 1630 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 120 1600 0 0 {name=Cw2 value=cwire scale=1}
C {lab_pin.sym} 120 1570 0 0 {name=l51 lab=t}
C {lab_pin.sym} 120 1630 0 0 {name=l52 lab=vss}
C {asap7/cap.sym} 240 1600 0 0 {name=Cw3 value=cwire scale=1}
C {lab_pin.sym} 240 1570 0 0 {name=l53 lab=c}
C {lab_pin.sym} 240 1630 0 0 {name=l54 lab=vss}
C {asap7/cap.sym} 360 1600 0 0 {name=Cw4 value=cwire scale=1}
C {lab_pin.sym} 360 1570 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 360 1630 0 0 {name=l56 lab=vss}
C {asap7/cap.sym} 480 1600 0 0 {name=Cw5 value=cwire scale=1}
C {lab_pin.sym} 480 1570 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} 480 1630 0 0 {name=l58 lab=vss}
