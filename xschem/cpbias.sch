v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump reference current and calibration ladder} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {opin.sym} -300 40 0 0 {name=p2 lab=iref}
C {opin.sym} -300 80 0 0 {name=p3 lab=vcal_lo}
C {opin.sym} -300 120 0 0 {name=p4 lab=vcal_mid}
C {opin.sym} -300 160 0 0 {name=p5 lab=vcal_hi}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {opin.sym} -300 280 0 0 {name=p8 lab=tap_lo}
C {opin.sym} -300 320 0 0 {name=p9 lab=tap_hi}
T {enable} -60 20 0 0 0.4 0.4 {}
C {asap7/pfet.sym} 0 100 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {enable inverter} -60 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 100 0 0 {name=N2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 280 70 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=vss}
T {enable inverter} 200 145 0 0 0.2 0.2 {}
T {calibration ladder} -60 240 0 0 0.4 0.4 {}
C {asap7/pfet.sym} 0 320 0 0 {name=N3 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=ltop}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {ladder header, under 1 mV at 5 uA} -60 365 0 0 0.2 0.2 {}
C {asap7/res.sym} 260 320 0 0 {name=R1 value=60k scale=rscale}
C {lab_pin.sym} 260 290 0 0 {name=l13 lab=ltop}
C {lab_pin.sym} 260 350 0 0 {name=l14 lab=vcal_hi}
T {12 of 28 parts} 200 365 0 0 0.2 0.2 {}
C {asap7/res.sym} 520 320 0 0 {name=R2 value=11k scale=rscale}
C {lab_pin.sym} 520 290 0 0 {name=l15 lab=vcal_hi}
C {lab_pin.sym} 520 350 0 0 {name=l16 lab=tap_hi}
T {2.2 of 28 parts} 460 365 0 0 0.2 0.2 {}
C {asap7/res.sym} 650 320 0 0 {name=R6 value=4k scale=rscale}
C {lab_pin.sym} 650 290 0 0 {name=l117 lab=tap_hi}
C {lab_pin.sym} 650 350 0 0 {name=l118 lab=vcal_mid}
T {0.8 of 28 parts: tap_hi is vcal_mid + 20 mV at 0.7 V} 590 385 0 0 0.2 0.2 {}
C {asap7/res.sym} 780 320 0 0 {name=R3 value=4k scale=rscale}
C {lab_pin.sym} 780 290 0 0 {name=l17 lab=vcal_mid}
C {lab_pin.sym} 780 350 0 0 {name=l18 lab=tap_lo}
T {0.8 of 28 parts: tap_lo is vcal_mid - 20 mV at 0.7 V} 720 405 0 0 0.2 0.2 {}
C {asap7/res.sym} 910 320 0 0 {name=R7 value=11k scale=rscale}
C {lab_pin.sym} 910 290 0 0 {name=l119 lab=tap_lo}
C {lab_pin.sym} 910 350 0 0 {name=l120 lab=vcal_lo}
T {2.2 of 28 parts} 850 365 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1160 320 0 0 {name=C2 value=1.25p scale=cscale}
C {lab_pin.sym} 1160 290 0 0 {name=l121 lab=tap_hi}
C {lab_pin.sym} 1160 350 0 0 {name=l122 lab=vss}
T {holds tap_hi against the comparator's kick; 1.0 pF at the -20% corner, 44 ns behind 35 kOhm} 1100 425 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1290 320 0 0 {name=C3 value=1.25p scale=cscale}
C {lab_pin.sym} 1290 290 0 0 {name=l123 lab=tap_lo}
C {lab_pin.sym} 1290 350 0 0 {name=l124 lab=vss}
T {holds tap_lo against the comparator's kick} 1230 445 0 0 0.2 0.2 {}
C {asap7/res.sym} 1040 320 0 0 {name=R4 value=50k scale=rscale}
C {lab_pin.sym} 1040 290 0 0 {name=l19 lab=vcal_lo}
C {lab_pin.sym} 1040 350 0 0 {name=l20 lab=vss}
T {10 of 28 parts, 5 uA ladder} 980 365 0 0 0.2 0.2 {}
T {voltage to current} -60 460 0 0 0.4 0.4 {}
C {asap7/nfet.sym} 0 540 0 0 {name=N4 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 20 510 0 0 {name=l21 lab=ay1}
C {lab_pin.sym} -20 540 0 0 {name=l22 lab=vsense}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=atail}
C {lab_pin.sym} 20 540 0 0 {name=l24 lab=vss}
T {input pair at 0.325 V} -60 585 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 540 0 0 {name=N5 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 280 510 0 0 {name=l25 lab=ag}
C {lab_pin.sym} 240 540 0 0 {name=l26 lab=vcal_mid}
C {lab_pin.sym} 280 570 0 0 {name=l27 lab=atail}
C {lab_pin.sym} 280 540 0 0 {name=l28 lab=vss}
T {input pair at 0.325 V} 200 585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 540 0 0 {name=N6 model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 540 510 0 0 {name=l29 lab=ay1}
C {lab_pin.sym} 500 540 0 0 {name=l30 lab=ay1}
C {lab_pin.sym} 540 570 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 540 0 0 {name=l32 lab=vdd}
T {mirror load} 460 585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 780 540 0 0 {name=N7 model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 800 510 0 0 {name=l33 lab=ag}
C {lab_pin.sym} 760 540 0 0 {name=l34 lab=ay1}
C {lab_pin.sym} 800 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 800 540 0 0 {name=l36 lab=vdd}
T {mirror load} 720 585 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 540 0 0 {name=N8 model=nmos_rvt l=100n nfin=20}
C {lab_pin.sym} 1060 510 0 0 {name=l37 lab=atail}
C {lab_pin.sym} 1020 540 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1060 570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 540 0 0 {name=l40 lab=vss}
T {tail, a quarter of iref} 980 585 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1300 540 0 0 {name=C1 value=2.5p scale=cscale}
C {lab_pin.sym} 1300 510 0 0 {name=l41 lab=ag}
C {lab_pin.sym} 1300 570 0 0 {name=l42 lab=vdd}
T {dominant pole} 1240 585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 540 0 0 {name=N9 model=pmos_rvt l=100n nfin=80}
C {lab_pin.sym} 1580 510 0 0 {name=l43 lab=vsense}
C {lab_pin.sym} 1540 540 0 0 {name=l44 lab=ag}
C {lab_pin.sym} 1580 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 540 0 0 {name=l46 lab=vdd}
T {drives rb} 1500 585 0 0 0.2 0.2 {}
C {asap7/res.sym} 1820 540 0 0 {name=R5 value=Rb scale=rscale}
C {lab_pin.sym} 1820 510 0 0 {name=l47 lab=vsense}
C {lab_pin.sym} 1820 570 0 0 {name=l48 lab=vss}
T {iref = vcal_mid / rb} 1760 585 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 760 0 0 {name=N10 model=pmos_rvt l=100n nfin=80}
C {lab_pin.sym} 20 730 0 0 {name=l49 lab=iref}
C {lab_pin.sym} -20 760 0 0 {name=l50 lab=ag}
C {lab_pin.sym} 20 790 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 760 0 0 {name=l52 lab=vdd}
T {sources iref into the pump} -60 805 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 760 0 0 {name=N11 model=pmos_rvt l=100n nfin=20}
C {lab_pin.sym} 280 730 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 240 760 0 0 {name=l54 lab=ag}
C {lab_pin.sym} 280 790 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 760 0 0 {name=l56 lab=vdd}
T {tail bias, a quarter of iref} 200 805 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 760 0 0 {name=N12 model=nmos_rvt l=100n nfin=20}
C {lab_pin.sym} 540 730 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 500 760 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 540 790 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 760 0 0 {name=l60 lab=vss}
T {tail bias diode} 460 805 0 0 0.2 0.2 {}
T {start-up and disable} -60 900 0 0 0.4 0.4 {}
C {asap7/pfet.sym} 0 980 0 0 {name=N13 model=pmos_rvt l=100n nfin=40}
C {lab_pin.sym} 20 950 0 0 {name=l61 lab=sense}
C {lab_pin.sym} -20 980 0 0 {name=l62 lab=ag}
C {lab_pin.sym} 20 1010 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 980 0 0 {name=l64 lab=vdd}
T {senses half the bias current, 1.7x the pull-down at ff, 0 C, +20% R} -60 1025 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 980 0 0 {name=N14 model=nmos_rvt l=1u nfin=5}
C {lab_pin.sym} 280 950 0 0 {name=l65 lab=sense}
C {lab_pin.sym} 240 980 0 0 {name=l66 lab=en}
C {lab_pin.sym} 280 1010 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 980 0 0 {name=l68 lab=vss}
T {weak pull-down, under the sensed current} 200 1025 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 980 0 0 {name=N15 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 950 0 0 {name=l69 lab=kick}
C {lab_pin.sym} 500 980 0 0 {name=l70 lab=sense}
C {lab_pin.sym} 540 1010 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 540 980 0 0 {name=l72 lab=vdd}
T {start inverter} 460 1025 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 980 0 0 {name=N16 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 800 950 0 0 {name=l73 lab=kick}
C {lab_pin.sym} 760 980 0 0 {name=l74 lab=sense}
C {lab_pin.sym} 800 1010 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 800 980 0 0 {name=l76 lab=vss}
T {start inverter} 720 1025 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 980 0 0 {name=N17 model=nmos_rvt l=20n nfin=10}
C {lab_pin.sym} 1060 950 0 0 {name=l77 lab=ag}
C {lab_pin.sym} 1020 980 0 0 {name=l78 lab=kick}
C {lab_pin.sym} 1060 1010 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l80 lab=vss}
T {pulls ag down until current flows} 980 1025 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 980 0 0 {name=N18 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1320 950 0 0 {name=l81 lab=ag}
C {lab_pin.sym} 1280 980 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1320 1010 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 980 0 0 {name=l84 lab=vdd}
T {holds the mirror off when disabled} 1240 1025 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 980 0 0 {name=N19 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 950 0 0 {name=l85 lab=sense}
C {lab_pin.sym} 1540 980 0 0 {name=l86 lab=en}
C {lab_pin.sym} 1580 1010 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1580 980 0 0 {name=l88 lab=vdd}
T {parks the start-up when disabled} 1500 1025 0 0 0.2 0.2 {}
T {wire loads} -60 1120 0 0 0.4 0.4 {}
C {asap7/cap.sym} 0 1200 0 0 {name=Cw1 value=cwire scale=1}
C {lab_pin.sym} 0 1170 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 0 1230 0 0 {name=l90 lab=vss}
C {asap7/cap.sym} 120 1200 0 0 {name=Cw2 value=cwire scale=1}
C {lab_pin.sym} 120 1170 0 0 {name=l91 lab=en}
C {lab_pin.sym} 120 1230 0 0 {name=l92 lab=vss}
C {asap7/cap.sym} 240 1200 0 0 {name=Cw3 value=cwire scale=1}
C {lab_pin.sym} 240 1170 0 0 {name=l93 lab=ltop}
C {lab_pin.sym} 240 1230 0 0 {name=l94 lab=vss}
C {asap7/cap.sym} 360 1200 0 0 {name=Cw4 value=cwire scale=1}
C {lab_pin.sym} 360 1170 0 0 {name=l95 lab=vcal_hi}
C {lab_pin.sym} 360 1230 0 0 {name=l96 lab=vss}
C {asap7/cap.sym} 480 1200 0 0 {name=Cw5 value=cwire scale=1}
C {lab_pin.sym} 480 1170 0 0 {name=l97 lab=vcal_mid}
C {lab_pin.sym} 480 1230 0 0 {name=l98 lab=vss}
C {asap7/cap.sym} 600 1200 0 0 {name=Cw6 value=cwire scale=1}
C {lab_pin.sym} 600 1170 0 0 {name=l99 lab=vcal_lo}
C {lab_pin.sym} 600 1230 0 0 {name=l100 lab=vss}
C {asap7/cap.sym} 720 1200 0 0 {name=Cw7 value=cwire scale=1}
C {lab_pin.sym} 720 1170 0 0 {name=l101 lab=ay1}
C {lab_pin.sym} 720 1230 0 0 {name=l102 lab=vss}
C {asap7/cap.sym} 840 1200 0 0 {name=Cw8 value=cwire scale=1}
C {lab_pin.sym} 840 1170 0 0 {name=l103 lab=vsense}
C {lab_pin.sym} 840 1230 0 0 {name=l104 lab=vss}
C {asap7/cap.sym} 960 1200 0 0 {name=Cw9 value=cwire scale=1}
C {lab_pin.sym} 960 1170 0 0 {name=l105 lab=atail}
C {lab_pin.sym} 960 1230 0 0 {name=l106 lab=vss}
C {asap7/cap.sym} 1080 1200 0 0 {name=Cw10 value=cwire scale=1}
C {lab_pin.sym} 1080 1170 0 0 {name=l107 lab=ag}
C {lab_pin.sym} 1080 1230 0 0 {name=l108 lab=vss}
C {asap7/cap.sym} 1200 1200 0 0 {name=Cw11 value=cwire scale=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l109 lab=nb}
C {lab_pin.sym} 1200 1230 0 0 {name=l110 lab=vss}
C {asap7/cap.sym} 1320 1200 0 0 {name=Cw12 value=cwire scale=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l111 lab=iref}
C {lab_pin.sym} 1320 1230 0 0 {name=l112 lab=vss}
C {asap7/cap.sym} 1440 1200 0 0 {name=Cw13 value=cwire scale=1}
C {lab_pin.sym} 1440 1170 0 0 {name=l113 lab=sense}
C {lab_pin.sym} 1440 1230 0 0 {name=l114 lab=vss}
C {asap7/cap.sym} 1560 1200 0 0 {name=Cw14 value=cwire scale=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l115 lab=kick}
C {lab_pin.sym} 1560 1230 0 0 {name=l116 lab=vss}
C {asap7/cap.sym} 1680 1200 0 0 {name=Cw15 value=cwire scale=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l125 lab=tap_lo}
C {lab_pin.sym} 1680 1230 0 0 {name=l126 lab=vss}
C {asap7/cap.sym} 1800 1200 0 0 {name=Cw16 value=cwire scale=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l127 lab=tap_hi}
C {lab_pin.sym} 1800 1230 0 0 {name=l128 lab=vss}
