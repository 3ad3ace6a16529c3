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
T {Inverter chain} -100 -380 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -260 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -290 2 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -230 2 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -260 2 1 {name=l4 lab=vdd}
T {fixed input stage, as in the prescaler} 60 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -140 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -170 2 1 {name=l5 lab=x1}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -110 2 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -140 2 1 {name=l8 lab=vss}
T {fixed input stage, as in the prescaler} 60 -150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 -260 0 0 {name=N3 model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 320 -290 2 1 {name=l9 lab=x2}
C {lab_pin.sym} 280 -260 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 320 -230 2 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -260 2 1 {name=l12 lab=vdd}
T {weak pull-down lengthens the high time} 360 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 -140 0 0 {name=N4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 320 -170 2 1 {name=l13 lab=x2}
C {lab_pin.sym} 280 -140 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 320 -110 2 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -140 2 1 {name=l16 lab=vss}
T {weak pull-down lengthens the high time} 360 -150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 -260 0 0 {name=N5 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 620 -290 2 1 {name=l17 lab=x3}
C {lab_pin.sym} 580 -260 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 620 -230 2 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -260 2 1 {name=l20 lab=vdd}
T {weak pull-up, taper of three} 660 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 -140 0 0 {name=N6 model=nmos_slvt l=20n nfin=22}
C {lab_pin.sym} 620 -170 2 1 {name=l21 lab=x3}
C {lab_pin.sym} 580 -140 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 620 -110 2 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -140 2 1 {name=l24 lab=vss}
T {weak pull-up, taper of three} 660 -150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 -260 0 0 {name=N7 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 920 -290 2 1 {name=l25 lab=out}
C {lab_pin.sym} 880 -260 0 0 {name=l26 lab=x3}
C {lab_pin.sym} 920 -230 2 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -260 2 1 {name=l28 lab=vdd}
T {strong pull-up into the serializer load} 960 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 -140 0 0 {name=N8 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 920 -170 2 1 {name=l29 lab=out}
C {lab_pin.sym} 880 -140 0 0 {name=l30 lab=x3}
C {lab_pin.sym} 920 -110 2 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 -140 2 1 {name=l32 lab=vss}
T {strong pull-up into the serializer load} 960 -150 0 0 0.2 0.2 {}
T {Wire loads} -100 20 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 120 0 0 {name=C1 value=cwire scale=1}
C {lab_pin.sym} 0 90 0 0 {name=l33 lab=in}
C {lab_pin.sym} 0 150 0 0 {name=l34 lab=vss}
T {wire load} 40 130 0 0 0.2 0.2 {}
C {asap7/cap.sym} 120 120 0 0 {name=C2 value=cwire scale=1}
C {lab_pin.sym} 120 90 0 0 {name=l35 lab=x1}
C {lab_pin.sym} 120 150 0 0 {name=l36 lab=vss}
T {wire load} 160 130 0 0 0.2 0.2 {}
C {asap7/cap.sym} 240 120 0 0 {name=C3 value=cwire scale=1}
C {lab_pin.sym} 240 90 0 0 {name=l37 lab=x2}
C {lab_pin.sym} 240 150 0 0 {name=l38 lab=vss}
T {wire load} 280 130 0 0 0.2 0.2 {}
C {asap7/cap.sym} 360 120 0 0 {name=C4 value=cwire scale=1}
C {lab_pin.sym} 360 90 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 360 150 0 0 {name=l40 lab=vss}
T {wire load} 400 130 0 0 0.2 0.2 {}
C {asap7/cap.sym} 480 120 0 0 {name=C5 value=cwire scale=1}
C {lab_pin.sym} 480 90 0 0 {name=l41 lab=out}
C {lab_pin.sym} 480 150 0 0 {name=l42 lab=vss}
T {wire load} 520 130 0 0 0.2 0.2 {}
