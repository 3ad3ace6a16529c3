v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vss}
T {Input coupling} -100 -600 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 -480 0 0 {name=C1 value=12f scale=cscale}
C {lab_pin.sym} 0 -510 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -450 0 0 {name=l2 lab=a}
T {blocks the ring's level, passes 85% of its swing into the larger slicer} 40 -490 0 0 0.2 0.2 {}
C {asap7/res.sym} 420 -480 0 0 {name=R1 value=33k scale=rscale}
C {lab_pin.sym} 420 -510 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 420 -450 0 0 {name=l4 lab=a}
T {holds a at the stage's own trip, time constant 0.4 ns} 460 -490 0 0 0.2 0.2 {}
T {Inverter chain} -100 -380 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -260 0 0 {name=N1 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 -290 2 1 {name=l5 lab=x1}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -230 2 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -260 2 1 {name=l8 lab=vdd}
T {self-biased slicer, 12 fins hold the high time to 0.45 ps sigma} 60 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -140 0 0 {name=N2 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 -170 2 1 {name=l9 lab=x1}
C {lab_pin.sym} -20 -140 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 -110 2 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -140 2 1 {name=l12 lab=vss}
T {self-biased slicer, 12 fins hold the high time to 0.45 ps sigma} 60 -150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 -260 0 0 {name=N3 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 320 -290 2 1 {name=l13 lab=x2}
C {lab_pin.sym} 280 -260 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 320 -230 2 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -260 2 1 {name=l16 lab=vdd}
T {balanced, sets the trip that x1 is sliced at} 360 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 -140 0 0 {name=N4 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 320 -170 2 1 {name=l17 lab=x2}
C {lab_pin.sym} 280 -140 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 320 -110 2 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -140 2 1 {name=l20 lab=vss}
T {balanced, sets the trip that x1 is sliced at} 360 -150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 -260 0 0 {name=N5 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 620 -290 2 1 {name=l21 lab=x3}
C {lab_pin.sym} 580 -260 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 620 -230 2 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -260 2 1 {name=l24 lab=vdd}
T {balanced, taper into the output stage} 660 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 -140 0 0 {name=N6 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 620 -170 2 1 {name=l25 lab=x3}
C {lab_pin.sym} 580 -140 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 620 -110 2 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -140 2 1 {name=l28 lab=vss}
T {balanced, taper into the output stage} 660 -150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 -260 0 0 {name=N7 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 920 -290 2 1 {name=l29 lab=out}
C {lab_pin.sym} 880 -260 0 0 {name=l30 lab=x3}
C {lab_pin.sym} 920 -230 2 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -260 2 1 {name=l32 lab=vdd}
T {pull-up 20% stronger, centres the duty cycle} 960 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 -140 0 0 {name=N8 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 920 -170 2 1 {name=l33 lab=out}
C {lab_pin.sym} 880 -140 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 920 -110 2 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 -140 2 1 {name=l36 lab=vss}
T {into the serializer load} 960 -150 0 0 0.2 0.2 {}
T {Wire loads} -100 20 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 120 0 0 {name=Cw1 value=cwire scale=1}
C {lab_pin.sym} 0 90 0 0 {name=l37 lab=in}
C {lab_pin.sym} 0 150 0 0 {name=l38 lab=vss}
C {asap7/cap.sym} 120 120 0 0 {name=Cw2 value=cwire scale=1}
C {lab_pin.sym} 120 90 0 0 {name=l39 lab=a}
C {lab_pin.sym} 120 150 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 240 120 0 0 {name=Cw3 value=cwire scale=1}
C {lab_pin.sym} 240 90 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 240 150 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 360 120 0 0 {name=Cw4 value=cwire scale=1}
C {lab_pin.sym} 360 90 0 0 {name=l43 lab=x2}
C {lab_pin.sym} 360 150 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 480 120 0 0 {name=Cw5 value=cwire scale=1}
C {lab_pin.sym} 480 90 0 0 {name=l45 lab=x3}
C {lab_pin.sym} 480 150 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 600 120 0 0 {name=Cw6 value=cwire scale=1}
C {lab_pin.sym} 600 90 0 0 {name=l47 lab=out}
C {lab_pin.sym} 600 150 0 0 {name=l48 lab=vss}
