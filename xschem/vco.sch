v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=band3}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=band2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=band0}
C {opin.sym} -400 -200 0 0 {name=p6 lab=o1}
C {opin.sym} -400 -160 0 0 {name=p7 lab=o2}
C {opin.sym} -400 -120 0 0 {name=p8 lab=o3}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vddr}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
T {Supply headers} -200 -480 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -160 -380 0 0 {name=N1 model=pmos_slvt l=20n nfin=210}
C {lab_pin.sym} -140 -410 2 1 {name=l1 lab=vring}
C {lab_pin.sym} -180 -380 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -140 -350 2 1 {name=l3 lab=vddr}
C {lab_pin.sym} -140 -380 2 1 {name=l4 lab=vddr}
T {always on, carries most of the 4 to 10 mA ring current (ss to ff)} -100 -390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -160 -260 0 0 {name=N2 model=pmos_slvt l=20n nfin=350}
C {lab_pin.sym} -140 -290 2 1 {name=l5 lab=vring}
C {lab_pin.sym} -180 -260 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} -140 -230 2 1 {name=l7 lab=vddr}
C {lab_pin.sym} -140 -260 2 1 {name=l8 lab=vddr}
T {vctrl header, fine range of 12 percent or more at the ring current of jitter_low} -100 -270 0 0 0.2 0.2 {}
T {Ring} 300 -480 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 340 -380 0 0 {name=N3 model=pmos_slvt l=72n nfin=720}
C {lab_pin.sym} 360 -410 2 1 {name=l9 lab=o1}
C {lab_pin.sym} 320 -380 0 0 {name=l10 lab=o3}
C {lab_pin.sym} 360 -350 2 1 {name=l11 lab=vring}
C {lab_pin.sym} 360 -380 2 1 {name=l12 lab=vring}
T {720 fins: charge per swing for jitter_low, sets the top band} 400 -390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 340 -260 0 0 {name=N4 model=nmos_slvt l=72n nfin=720}
C {lab_pin.sym} 360 -290 2 1 {name=l13 lab=o1}
C {lab_pin.sym} 320 -260 0 0 {name=l14 lab=o3}
C {lab_pin.sym} 360 -230 2 1 {name=l15 lab=vss}
C {lab_pin.sym} 360 -260 2 1 {name=l16 lab=vss}
T {long channel against flicker noise} 400 -270 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 -380 0 0 {name=N5 model=pmos_slvt l=72n nfin=720}
C {lab_pin.sym} 680 -410 2 1 {name=l17 lab=o2}
C {lab_pin.sym} 640 -380 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 680 -350 2 1 {name=l19 lab=vring}
C {lab_pin.sym} 680 -380 2 1 {name=l20 lab=vring}
T {720 fins: charge per swing for jitter_low, sets the top band} 720 -390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 -260 0 0 {name=N6 model=nmos_slvt l=72n nfin=720}
C {lab_pin.sym} 680 -290 2 1 {name=l21 lab=o2}
C {lab_pin.sym} 640 -260 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 680 -230 2 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 -260 2 1 {name=l24 lab=vss}
T {long channel against flicker noise} 720 -270 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 980 -380 0 0 {name=N7 model=pmos_slvt l=72n nfin=720}
C {lab_pin.sym} 1000 -410 2 1 {name=l25 lab=o3}
C {lab_pin.sym} 960 -380 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 1000 -350 2 1 {name=l27 lab=vring}
C {lab_pin.sym} 1000 -380 2 1 {name=l28 lab=vring}
T {720 fins: charge per swing for jitter_low, sets the top band} 1040 -390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 980 -260 0 0 {name=N8 model=nmos_slvt l=72n nfin=720}
C {lab_pin.sym} 1000 -290 2 1 {name=l29 lab=o3}
C {lab_pin.sym} 960 -260 0 0 {name=l30 lab=o2}
C {lab_pin.sym} 1000 -230 2 1 {name=l31 lab=vss}
C {lab_pin.sym} 1000 -260 2 1 {name=l32 lab=vss}
T {long channel against flicker noise} 1040 -270 0 0 0.2 0.2 {}
T {Band capacitors} 300 -120 0 0 0.3 0.3 {}
C {asap7/cap.sym} 340 -20 0 0 {name=C1 value=cu*1 scale=cscale}
C {lab_pin.sym} 340 -50 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 340 10 0 0 {name=l34 lab=o1_c0}
T {band step of weight 1} 380 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 320 90 0 0 {name=N9 model=nmos_rvt l=20n nfin=30}
C {lab_pin.sym} 340 60 2 1 {name=l35 lab=o1_c0}
C {lab_pin.sym} 300 90 0 0 {name=l36 lab=band0_gate}
C {lab_pin.sym} 340 120 2 1 {name=l37 lab=vss}
C {lab_pin.sym} 340 90 2 1 {name=l38 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 380 80 0 0 0.2 0.2 {}
C {asap7/cap.sym} 580 -20 0 0 {name=C2 value=cu*2 scale=cscale}
C {lab_pin.sym} 580 -50 0 0 {name=l39 lab=o1}
C {lab_pin.sym} 580 10 0 0 {name=l40 lab=o1_c1}
T {band step of weight 2} 620 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 90 0 0 {name=N10 model=nmos_rvt l=20n nfin=60}
C {lab_pin.sym} 580 60 2 1 {name=l41 lab=o1_c1}
C {lab_pin.sym} 540 90 0 0 {name=l42 lab=band1_gate}
C {lab_pin.sym} 580 120 2 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 90 2 1 {name=l44 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 620 80 0 0 0.2 0.2 {}
C {asap7/cap.sym} 820 -20 0 0 {name=C3 value=cu*4 scale=cscale}
C {lab_pin.sym} 820 -50 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 820 10 0 0 {name=l46 lab=o1_c2}
T {band step of weight 4} 860 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 90 0 0 {name=N11 model=nmos_rvt l=20n nfin=120}
C {lab_pin.sym} 820 60 2 1 {name=l47 lab=o1_c2}
C {lab_pin.sym} 780 90 0 0 {name=l48 lab=band2_gate}
C {lab_pin.sym} 820 120 2 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 90 2 1 {name=l50 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 860 80 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1060 -20 0 0 {name=C4 value=cu*8 scale=cscale}
C {lab_pin.sym} 1060 -50 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 1060 10 0 0 {name=l52 lab=o1_c3}
T {band step of weight 8} 1100 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 90 0 0 {name=N12 model=nmos_rvt l=20n nfin=240}
C {lab_pin.sym} 1060 60 2 1 {name=l53 lab=o1_c3}
C {lab_pin.sym} 1020 90 0 0 {name=l54 lab=band3_gate}
C {lab_pin.sym} 1060 120 2 1 {name=l55 lab=vss}
C {lab_pin.sym} 1060 90 2 1 {name=l56 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 1100 80 0 0 0.2 0.2 {}
C {asap7/cap.sym} 340 220 0 0 {name=C5 value=cu*1 scale=cscale}
C {lab_pin.sym} 340 190 0 0 {name=l57 lab=o2}
C {lab_pin.sym} 340 250 0 0 {name=l58 lab=o2_c0}
T {band step of weight 1} 380 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 320 330 0 0 {name=N13 model=nmos_rvt l=20n nfin=30}
C {lab_pin.sym} 340 300 2 1 {name=l59 lab=o2_c0}
C {lab_pin.sym} 300 330 0 0 {name=l60 lab=band0_gate}
C {lab_pin.sym} 340 360 2 1 {name=l61 lab=vss}
C {lab_pin.sym} 340 330 2 1 {name=l62 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 380 320 0 0 0.2 0.2 {}
C {asap7/cap.sym} 580 220 0 0 {name=C6 value=cu*2 scale=cscale}
C {lab_pin.sym} 580 190 0 0 {name=l63 lab=o2}
C {lab_pin.sym} 580 250 0 0 {name=l64 lab=o2_c1}
T {band step of weight 2} 620 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 330 0 0 {name=N14 model=nmos_rvt l=20n nfin=60}
C {lab_pin.sym} 580 300 2 1 {name=l65 lab=o2_c1}
C {lab_pin.sym} 540 330 0 0 {name=l66 lab=band1_gate}
C {lab_pin.sym} 580 360 2 1 {name=l67 lab=vss}
C {lab_pin.sym} 580 330 2 1 {name=l68 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 620 320 0 0 0.2 0.2 {}
C {asap7/cap.sym} 820 220 0 0 {name=C7 value=cu*4 scale=cscale}
C {lab_pin.sym} 820 190 0 0 {name=l69 lab=o2}
C {lab_pin.sym} 820 250 0 0 {name=l70 lab=o2_c2}
T {band step of weight 4} 860 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 330 0 0 {name=N15 model=nmos_rvt l=20n nfin=120}
C {lab_pin.sym} 820 300 2 1 {name=l71 lab=o2_c2}
C {lab_pin.sym} 780 330 0 0 {name=l72 lab=band2_gate}
C {lab_pin.sym} 820 360 2 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 330 2 1 {name=l74 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 860 320 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1060 220 0 0 {name=C8 value=cu*8 scale=cscale}
C {lab_pin.sym} 1060 190 0 0 {name=l75 lab=o2}
C {lab_pin.sym} 1060 250 0 0 {name=l76 lab=o2_c3}
T {band step of weight 8} 1100 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 330 0 0 {name=N16 model=nmos_rvt l=20n nfin=240}
C {lab_pin.sym} 1060 300 2 1 {name=l77 lab=o2_c3}
C {lab_pin.sym} 1020 330 0 0 {name=l78 lab=band3_gate}
C {lab_pin.sym} 1060 360 2 1 {name=l79 lab=vss}
C {lab_pin.sym} 1060 330 2 1 {name=l80 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 1100 320 0 0 0.2 0.2 {}
C {asap7/cap.sym} 340 460 0 0 {name=C9 value=cu*1 scale=cscale}
C {lab_pin.sym} 340 430 0 0 {name=l81 lab=o3}
C {lab_pin.sym} 340 490 0 0 {name=l82 lab=o3_c0}
T {band step of weight 1} 380 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 320 570 0 0 {name=N17 model=nmos_rvt l=20n nfin=30}
C {lab_pin.sym} 340 540 2 1 {name=l83 lab=o3_c0}
C {lab_pin.sym} 300 570 0 0 {name=l84 lab=band0_gate}
C {lab_pin.sym} 340 600 2 1 {name=l85 lab=vss}
C {lab_pin.sym} 340 570 2 1 {name=l86 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 380 560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 580 460 0 0 {name=C10 value=cu*2 scale=cscale}
C {lab_pin.sym} 580 430 0 0 {name=l87 lab=o3}
C {lab_pin.sym} 580 490 0 0 {name=l88 lab=o3_c1}
T {band step of weight 2} 620 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 570 0 0 {name=N18 model=nmos_rvt l=20n nfin=60}
C {lab_pin.sym} 580 540 2 1 {name=l89 lab=o3_c1}
C {lab_pin.sym} 540 570 0 0 {name=l90 lab=band1_gate}
C {lab_pin.sym} 580 600 2 1 {name=l91 lab=vss}
C {lab_pin.sym} 580 570 2 1 {name=l92 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 620 560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 820 460 0 0 {name=C11 value=cu*4 scale=cscale}
C {lab_pin.sym} 820 430 0 0 {name=l93 lab=o3}
C {lab_pin.sym} 820 490 0 0 {name=l94 lab=o3_c2}
T {band step of weight 4} 860 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 570 0 0 {name=N19 model=nmos_rvt l=20n nfin=120}
C {lab_pin.sym} 820 540 2 1 {name=l95 lab=o3_c2}
C {lab_pin.sym} 780 570 0 0 {name=l96 lab=band2_gate}
C {lab_pin.sym} 820 600 2 1 {name=l97 lab=vss}
C {lab_pin.sym} 820 570 2 1 {name=l98 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 860 560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1060 460 0 0 {name=C12 value=cu*8 scale=cscale}
C {lab_pin.sym} 1060 430 0 0 {name=l99 lab=o3}
C {lab_pin.sym} 1060 490 0 0 {name=l100 lab=o3_c3}
T {band step of weight 8} 1100 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 570 0 0 {name=N20 model=nmos_rvt l=20n nfin=240}
C {lab_pin.sym} 1060 540 2 1 {name=l101 lab=o3_c3}
C {lab_pin.sym} 1020 570 0 0 {name=l102 lab=band3_gate}
C {lab_pin.sym} 1060 600 2 1 {name=l103 lab=vss}
C {lab_pin.sym} 1060 570 2 1 {name=l104 lab=vss}
T {30 fins a unit, on resistance with the 39 fF unit narrows the step at ss} 1100 560 0 0 0.2 0.2 {}
T {Dummy load on o3} 1400 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1440 -20 0 0 {name=N21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1460 -50 2 1 {name=l105 lab=dummy}
C {lab_pin.sym} 1420 -20 0 0 {name=l106 lab=o3}
C {lab_pin.sym} 1460 10 2 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 -20 2 1 {name=l108 lab=vdd}
T {same as the buffer input stage} 1500 -30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 100 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1460 70 2 1 {name=l109 lab=dummy}
C {lab_pin.sym} 1420 100 0 0 {name=l110 lab=o3}
C {lab_pin.sym} 1460 130 2 1 {name=l111 lab=vss}
C {lab_pin.sym} 1460 100 2 1 {name=l112 lab=vss}
T {same as the buffer input stage} 1500 90 0 0 0.2 0.2 {}
T {Wire loads} 1400 280 0 0 0.3 0.3 {}
C {asap7/cap.sym} 1440 380 0 0 {name=C13 value=cwire scale=1}
C {lab_pin.sym} 1440 350 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} 1440 410 0 0 {name=l114 lab=vss}
T {wire load} 1480 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1520 380 0 0 {name=C14 value=cwire scale=1}
C {lab_pin.sym} 1520 350 0 0 {name=l115 lab=band3}
C {lab_pin.sym} 1520 410 0 0 {name=l116 lab=vss}
T {wire load} 1560 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1600 380 0 0 {name=C15 value=cwire scale=1}
C {lab_pin.sym} 1600 350 0 0 {name=l117 lab=band2}
C {lab_pin.sym} 1600 410 0 0 {name=l118 lab=vss}
T {wire load} 1640 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1680 380 0 0 {name=C16 value=cwire scale=1}
C {lab_pin.sym} 1680 350 0 0 {name=l119 lab=band1}
C {lab_pin.sym} 1680 410 0 0 {name=l120 lab=vss}
T {wire load} 1720 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1760 380 0 0 {name=C17 value=cwire scale=1}
C {lab_pin.sym} 1760 350 0 0 {name=l121 lab=band0}
C {lab_pin.sym} 1760 410 0 0 {name=l122 lab=vss}
T {wire load} 1800 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1840 380 0 0 {name=C18 value=cwire scale=1}
C {lab_pin.sym} 1840 350 0 0 {name=l123 lab=o1}
C {lab_pin.sym} 1840 410 0 0 {name=l124 lab=vss}
T {wire load} 1880 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1920 380 0 0 {name=C19 value=cwire scale=1}
C {lab_pin.sym} 1920 350 0 0 {name=l125 lab=o2}
C {lab_pin.sym} 1920 410 0 0 {name=l126 lab=vss}
T {wire load} 1960 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2000 380 0 0 {name=C20 value=cwire scale=1}
C {lab_pin.sym} 2000 350 0 0 {name=l127 lab=o3}
C {lab_pin.sym} 2000 410 0 0 {name=l128 lab=vss}
T {wire load} 2040 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1440 500 0 0 {name=C21 value=cwire scale=1}
C {lab_pin.sym} 1440 470 0 0 {name=l129 lab=vring}
C {lab_pin.sym} 1440 530 0 0 {name=l130 lab=vss}
T {wire load} 1480 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1520 500 0 0 {name=C22 value=cwire scale=1}
C {lab_pin.sym} 1520 470 0 0 {name=l131 lab=dummy}
C {lab_pin.sym} 1520 530 0 0 {name=l132 lab=vss}
T {wire load} 1560 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1600 500 0 0 {name=C23 value=cwire scale=1}
C {lab_pin.sym} 1600 470 0 0 {name=l133 lab=o1_c0}
C {lab_pin.sym} 1600 530 0 0 {name=l134 lab=vss}
T {wire load} 1640 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1680 500 0 0 {name=C24 value=cwire scale=1}
C {lab_pin.sym} 1680 470 0 0 {name=l135 lab=o1_c1}
C {lab_pin.sym} 1680 530 0 0 {name=l136 lab=vss}
T {wire load} 1720 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1760 500 0 0 {name=C25 value=cwire scale=1}
C {lab_pin.sym} 1760 470 0 0 {name=l137 lab=o1_c2}
C {lab_pin.sym} 1760 530 0 0 {name=l138 lab=vss}
T {wire load} 1800 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1840 500 0 0 {name=C26 value=cwire scale=1}
C {lab_pin.sym} 1840 470 0 0 {name=l139 lab=o1_c3}
C {lab_pin.sym} 1840 530 0 0 {name=l140 lab=vss}
T {wire load} 1880 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1920 500 0 0 {name=C27 value=cwire scale=1}
C {lab_pin.sym} 1920 470 0 0 {name=l141 lab=o2_c0}
C {lab_pin.sym} 1920 530 0 0 {name=l142 lab=vss}
T {wire load} 1960 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2000 500 0 0 {name=C28 value=cwire scale=1}
C {lab_pin.sym} 2000 470 0 0 {name=l143 lab=o2_c1}
C {lab_pin.sym} 2000 530 0 0 {name=l144 lab=vss}
T {wire load} 2040 510 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1440 620 0 0 {name=C29 value=cwire scale=1}
C {lab_pin.sym} 1440 590 0 0 {name=l145 lab=o2_c2}
C {lab_pin.sym} 1440 650 0 0 {name=l146 lab=vss}
T {wire load} 1480 630 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1520 620 0 0 {name=C30 value=cwire scale=1}
C {lab_pin.sym} 1520 590 0 0 {name=l147 lab=o2_c3}
C {lab_pin.sym} 1520 650 0 0 {name=l148 lab=vss}
T {wire load} 1560 630 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1600 620 0 0 {name=C31 value=cwire scale=1}
C {lab_pin.sym} 1600 590 0 0 {name=l149 lab=o3_c0}
C {lab_pin.sym} 1600 650 0 0 {name=l150 lab=vss}
T {wire load} 1640 630 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1680 620 0 0 {name=C32 value=cwire scale=1}
C {lab_pin.sym} 1680 590 0 0 {name=l151 lab=o3_c1}
C {lab_pin.sym} 1680 650 0 0 {name=l152 lab=vss}
T {wire load} 1720 630 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1760 620 0 0 {name=C33 value=cwire scale=1}
C {lab_pin.sym} 1760 590 0 0 {name=l153 lab=o3_c2}
C {lab_pin.sym} 1760 650 0 0 {name=l154 lab=vss}
T {wire load} 1800 630 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1840 620 0 0 {name=C34 value=cwire scale=1}
C {lab_pin.sym} 1840 590 0 0 {name=l155 lab=o3_c3}
C {lab_pin.sym} 1840 650 0 0 {name=l156 lab=vss}
T {wire load} 1880 630 0 0 0.2 0.2 {}
T {Plate bias} 1400 760 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1440 860 0 0 {name=N23 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1460 830 2 1 {name=l157 lab=o1_c0}
C {lab_pin.sym} 1420 860 0 0 {name=l158 lab=band0_gate}
C {lab_pin.sym} 1460 890 2 1 {name=l159 lab=vring}
C {lab_pin.sym} 1460 860 2 1 {name=l160 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 1500 850 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 860 0 0 {name=N24 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1780 830 2 1 {name=l161 lab=o1_c1}
C {lab_pin.sym} 1740 860 0 0 {name=l162 lab=band1_gate}
C {lab_pin.sym} 1780 890 2 1 {name=l163 lab=vring}
C {lab_pin.sym} 1780 860 2 1 {name=l164 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 1820 850 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 860 0 0 {name=N25 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2100 830 2 1 {name=l165 lab=o1_c2}
C {lab_pin.sym} 2060 860 0 0 {name=l166 lab=band2_gate}
C {lab_pin.sym} 2100 890 2 1 {name=l167 lab=vring}
C {lab_pin.sym} 2100 860 2 1 {name=l168 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 2140 850 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 860 0 0 {name=N26 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2420 830 2 1 {name=l169 lab=o1_c3}
C {lab_pin.sym} 2380 860 0 0 {name=l170 lab=band3_gate}
C {lab_pin.sym} 2420 890 2 1 {name=l171 lab=vring}
C {lab_pin.sym} 2420 860 2 1 {name=l172 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 2460 850 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1000 0 0 {name=N27 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1460 970 2 1 {name=l173 lab=o2_c0}
C {lab_pin.sym} 1420 1000 0 0 {name=l174 lab=band0_gate}
C {lab_pin.sym} 1460 1030 2 1 {name=l175 lab=vring}
C {lab_pin.sym} 1460 1000 2 1 {name=l176 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 1500 990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 1000 0 0 {name=N28 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1780 970 2 1 {name=l177 lab=o2_c1}
C {lab_pin.sym} 1740 1000 0 0 {name=l178 lab=band1_gate}
C {lab_pin.sym} 1780 1030 2 1 {name=l179 lab=vring}
C {lab_pin.sym} 1780 1000 2 1 {name=l180 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 1820 990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 1000 0 0 {name=N29 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2100 970 2 1 {name=l181 lab=o2_c2}
C {lab_pin.sym} 2060 1000 0 0 {name=l182 lab=band2_gate}
C {lab_pin.sym} 2100 1030 2 1 {name=l183 lab=vring}
C {lab_pin.sym} 2100 1000 2 1 {name=l184 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 2140 990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 1000 0 0 {name=N30 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2420 970 2 1 {name=l185 lab=o2_c3}
C {lab_pin.sym} 2380 1000 0 0 {name=l186 lab=band3_gate}
C {lab_pin.sym} 2420 1030 2 1 {name=l187 lab=vring}
C {lab_pin.sym} 2420 1000 2 1 {name=l188 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 2460 990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1140 0 0 {name=N31 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1460 1110 2 1 {name=l189 lab=o3_c0}
C {lab_pin.sym} 1420 1140 0 0 {name=l190 lab=band0_gate}
C {lab_pin.sym} 1460 1170 2 1 {name=l191 lab=vring}
C {lab_pin.sym} 1460 1140 2 1 {name=l192 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 1500 1130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 1140 0 0 {name=N32 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1780 1110 2 1 {name=l193 lab=o3_c1}
C {lab_pin.sym} 1740 1140 0 0 {name=l194 lab=band1_gate}
C {lab_pin.sym} 1780 1170 2 1 {name=l195 lab=vring}
C {lab_pin.sym} 1780 1140 2 1 {name=l196 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 1820 1130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 1140 0 0 {name=N33 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2100 1110 2 1 {name=l197 lab=o3_c2}
C {lab_pin.sym} 2060 1140 0 0 {name=l198 lab=band2_gate}
C {lab_pin.sym} 2100 1170 2 1 {name=l199 lab=vring}
C {lab_pin.sym} 2100 1140 2 1 {name=l200 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 2140 1130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 1140 0 0 {name=N34 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2420 1110 2 1 {name=l201 lab=o3_c3}
C {lab_pin.sym} 2380 1140 0 0 {name=l202 lab=band3_gate}
C {lab_pin.sym} 2420 1170 2 1 {name=l203 lab=vring}
C {lab_pin.sym} 2420 1140 2 1 {name=l204 lab=vddr}
T {holds the off plate at vring, 5 fins settle the 39 fF units as 1 fin did 7.8 fF} 2460 1130 0 0 0.2 0.2 {}
T {Band drivers} -1340 200 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -1300 300 0 0 {name=N35 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -1280 270 2 1 {name=l205 lab=band0b}
C {lab_pin.sym} -1320 300 0 0 {name=l206 lab=band0}
C {lab_pin.sym} -1280 330 2 1 {name=l207 lab=vddr}
C {lab_pin.sym} -1280 300 2 1 {name=l208 lab=vddr}
T {on vddr so vdd reaches only its gate, 2 fins turn the second stage within 25 ps at ss} -1240 290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -1300 420 0 0 {name=N36 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -1280 390 2 1 {name=l209 lab=band0b}
C {lab_pin.sym} -1320 420 0 0 {name=l210 lab=band0}
C {lab_pin.sym} -1280 450 2 1 {name=l211 lab=vss}
C {lab_pin.sym} -1280 420 2 1 {name=l212 lab=vss}
T {on vddr so vdd reaches only its gate, 2 fins turn the second stage within 25 ps at ss} -1240 410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -640 300 0 0 {name=N37 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -620 270 2 1 {name=l213 lab=band0_gate}
C {lab_pin.sym} -660 300 0 0 {name=l214 lab=band0b}
C {lab_pin.sym} -620 330 2 1 {name=l215 lab=vddr}
C {lab_pin.sym} -620 300 2 1 {name=l216 lab=vddr}
T {4 fins for 90 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -640 420 0 0 {name=N38 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -620 390 2 1 {name=l217 lab=band0_gate}
C {lab_pin.sym} -660 420 0 0 {name=l218 lab=band0b}
C {lab_pin.sym} -620 450 2 1 {name=l219 lab=vss}
C {lab_pin.sym} -620 420 2 1 {name=l220 lab=vss}
T {4 fins for 90 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -1300 600 0 0 {name=N39 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -1280 570 2 1 {name=l221 lab=band1b}
C {lab_pin.sym} -1320 600 0 0 {name=l222 lab=band1}
C {lab_pin.sym} -1280 630 2 1 {name=l223 lab=vddr}
C {lab_pin.sym} -1280 600 2 1 {name=l224 lab=vddr}
T {on vddr so vdd reaches only its gate, 2 fins turn the second stage within 25 ps at ss} -1240 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -1300 720 0 0 {name=N40 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -1280 690 2 1 {name=l225 lab=band1b}
C {lab_pin.sym} -1320 720 0 0 {name=l226 lab=band1}
C {lab_pin.sym} -1280 750 2 1 {name=l227 lab=vss}
C {lab_pin.sym} -1280 720 2 1 {name=l228 lab=vss}
T {on vddr so vdd reaches only its gate, 2 fins turn the second stage within 25 ps at ss} -1240 710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -640 600 0 0 {name=N41 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} -620 570 2 1 {name=l229 lab=band1_gate}
C {lab_pin.sym} -660 600 0 0 {name=l230 lab=band1b}
C {lab_pin.sym} -620 630 2 1 {name=l231 lab=vddr}
C {lab_pin.sym} -620 600 2 1 {name=l232 lab=vddr}
T {8 fins for 180 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -640 720 0 0 {name=N42 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} -620 690 2 1 {name=l233 lab=band1_gate}
C {lab_pin.sym} -660 720 0 0 {name=l234 lab=band1b}
C {lab_pin.sym} -620 750 2 1 {name=l235 lab=vss}
C {lab_pin.sym} -620 720 2 1 {name=l236 lab=vss}
T {8 fins for 180 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -1300 900 0 0 {name=N43 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -1280 870 2 1 {name=l237 lab=band2b}
C {lab_pin.sym} -1320 900 0 0 {name=l238 lab=band2}
C {lab_pin.sym} -1280 930 2 1 {name=l239 lab=vddr}
C {lab_pin.sym} -1280 900 2 1 {name=l240 lab=vddr}
T {on vddr so vdd reaches only its gate, 2 fins turn the second stage within 25 ps at ss} -1240 890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -1300 1020 0 0 {name=N44 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -1280 990 2 1 {name=l241 lab=band2b}
C {lab_pin.sym} -1320 1020 0 0 {name=l242 lab=band2}
C {lab_pin.sym} -1280 1050 2 1 {name=l243 lab=vss}
C {lab_pin.sym} -1280 1020 2 1 {name=l244 lab=vss}
T {on vddr so vdd reaches only its gate, 2 fins turn the second stage within 25 ps at ss} -1240 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -640 900 0 0 {name=N45 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} -620 870 2 1 {name=l245 lab=band2_gate}
C {lab_pin.sym} -660 900 0 0 {name=l246 lab=band2b}
C {lab_pin.sym} -620 930 2 1 {name=l247 lab=vddr}
C {lab_pin.sym} -620 900 2 1 {name=l248 lab=vddr}
T {16 fins for 360 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -640 1020 0 0 {name=N46 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} -620 990 2 1 {name=l249 lab=band2_gate}
C {lab_pin.sym} -660 1020 0 0 {name=l250 lab=band2b}
C {lab_pin.sym} -620 1050 2 1 {name=l251 lab=vss}
C {lab_pin.sym} -620 1020 2 1 {name=l252 lab=vss}
T {16 fins for 360 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -1300 1200 0 0 {name=N47 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -1280 1170 2 1 {name=l253 lab=band3b}
C {lab_pin.sym} -1320 1200 0 0 {name=l254 lab=band3}
C {lab_pin.sym} -1280 1230 2 1 {name=l255 lab=vddr}
C {lab_pin.sym} -1280 1200 2 1 {name=l256 lab=vddr}
T {on vddr so vdd reaches only its gate, 4 fins for the 32-fin second stage, within 25 ps at ss} -1240 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -1300 1320 0 0 {name=N48 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -1280 1290 2 1 {name=l257 lab=band3b}
C {lab_pin.sym} -1320 1320 0 0 {name=l258 lab=band3}
C {lab_pin.sym} -1280 1350 2 1 {name=l259 lab=vss}
C {lab_pin.sym} -1280 1320 2 1 {name=l260 lab=vss}
T {on vddr so vdd reaches only its gate, 4 fins for the 32-fin second stage, within 25 ps at ss} -1240 1310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -640 1200 0 0 {name=N49 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} -620 1170 2 1 {name=l261 lab=band3_gate}
C {lab_pin.sym} -660 1200 0 0 {name=l262 lab=band3b}
C {lab_pin.sym} -620 1230 2 1 {name=l263 lab=vddr}
C {lab_pin.sym} -620 1200 2 1 {name=l264 lab=vddr}
T {32 fins for 720 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -640 1320 0 0 {name=N50 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} -620 1290 2 1 {name=l265 lab=band3_gate}
C {lab_pin.sym} -660 1320 0 0 {name=l266 lab=band3b}
C {lab_pin.sym} -620 1350 2 1 {name=l267 lab=vss}
C {lab_pin.sym} -620 1320 2 1 {name=l268 lab=vss}
T {32 fins for 720 switch and 15 plate-bias fins, edge within 65 ps at ss, plates settle as before} -580 1310 0 0 0.2 0.2 {}
C {asap7/cap.sym} -1340 1560 0 0 {name=C35 value=cwire scale=1}
C {lab_pin.sym} -1340 1530 0 0 {name=l269 lab=band0b}
C {lab_pin.sym} -1340 1590 0 0 {name=l270 lab=vss}
T {wire load} -1300 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} -1180 1560 0 0 {name=C36 value=cwire scale=1}
C {lab_pin.sym} -1180 1530 0 0 {name=l271 lab=band0_gate}
C {lab_pin.sym} -1180 1590 0 0 {name=l272 lab=vss}
T {wire load} -1140 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} -1020 1560 0 0 {name=C37 value=cwire scale=1}
C {lab_pin.sym} -1020 1530 0 0 {name=l273 lab=band1b}
C {lab_pin.sym} -1020 1590 0 0 {name=l274 lab=vss}
T {wire load} -980 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} -860 1560 0 0 {name=C38 value=cwire scale=1}
C {lab_pin.sym} -860 1530 0 0 {name=l275 lab=band1_gate}
C {lab_pin.sym} -860 1590 0 0 {name=l276 lab=vss}
T {wire load} -820 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} -700 1560 0 0 {name=C39 value=cwire scale=1}
C {lab_pin.sym} -700 1530 0 0 {name=l277 lab=band2b}
C {lab_pin.sym} -700 1590 0 0 {name=l278 lab=vss}
T {wire load} -660 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} -540 1560 0 0 {name=C40 value=cwire scale=1}
C {lab_pin.sym} -540 1530 0 0 {name=l279 lab=band2_gate}
C {lab_pin.sym} -540 1590 0 0 {name=l280 lab=vss}
T {wire load} -500 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} -380 1560 0 0 {name=C41 value=cwire scale=1}
C {lab_pin.sym} -380 1530 0 0 {name=l281 lab=band3b}
C {lab_pin.sym} -380 1590 0 0 {name=l282 lab=vss}
T {wire load} -340 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} -220 1560 0 0 {name=C42 value=cwire scale=1}
C {lab_pin.sym} -220 1530 0 0 {name=l283 lab=band3_gate}
C {lab_pin.sym} -220 1590 0 0 {name=l284 lab=vss}
T {wire load} -180 1570 0 0 0.2 0.2 {}
