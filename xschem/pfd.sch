v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch  tristate phase-frequency detector} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=fb}
C {opin.sym} -300 80 0 0 {name=p3 lab=up}
C {opin.sym} -300 120 0 0 {name=p4 lab=upb}
C {opin.sym} -300 160 0 0 {name=p5 lab=dn}
C {opin.sym} -300 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 0 100 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=up_m1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {reset gate of precharge stack} -60 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 100 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 70 0 0 {name=l5 lab=up_x}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 280 130 0 0 {name=l7 lab=up_m1}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=vdd}
T {precharge while clock low} 200 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 100 0 0 {name=N3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 70 0 0 {name=l9 lab=up_x}
C {lab_pin.sym} 500 100 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 540 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l12 lab=vss}
T {reset discharge, sets overlap} 460 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 780 100 0 0 {name=N4 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 800 70 0 0 {name=l13 lab=up_y}
C {lab_pin.sym} 760 100 0 0 {name=l14 lab=up_x}
C {lab_pin.sym} 800 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 100 0 0 {name=l16 lab=vdd}
T {restores output on reset, sets overlap} 720 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 70 0 0 {name=l17 lab=up_y}
C {lab_pin.sym} 1020 100 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1060 130 0 0 {name=l19 lab=up_m2}
C {lab_pin.sym} 1060 100 0 0 {name=l20 lab=vss}
T {evaluate on clock edge} 980 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 70 0 0 {name=l21 lab=up_m2}
C {lab_pin.sym} 1280 100 0 0 {name=l22 lab=up_x}
C {lab_pin.sym} 1320 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l24 lab=vss}
T {evaluate enabled by precharge} 1240 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 100 0 0 {name=N7 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1580 70 0 0 {name=l25 lab=up_a}
C {lab_pin.sym} 1540 100 0 0 {name=l26 lab=up_y}
C {lab_pin.sym} 1580 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l28 lab=vdd}
T {isolates dynamic node, 4 fins drive both output paths and hold the reset width} 1500 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1820 100 0 0 {name=N8 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1840 70 0 0 {name=l29 lab=up_a}
C {lab_pin.sym} 1800 100 0 0 {name=l30 lab=up_y}
C {lab_pin.sym} 1840 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 100 0 0 {name=l32 lab=vss}
T {isolates dynamic node, 4 fins drive both output paths and hold the reset width} 1760 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N9 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=up_b}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=up_a}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {true output first stage, 6 fins into the 12-fin driver} -60 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 300 0 0 {name=N10 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 280 270 0 0 {name=l37 lab=up_b}
C {lab_pin.sym} 240 300 0 0 {name=l38 lab=up_a}
C {lab_pin.sym} 280 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l40 lab=vss}
T {true output first stage, 6 fins into the 12-fin driver} 200 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 300 0 0 {name=N11 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 540 270 0 0 {name=l41 lab=up}
C {lab_pin.sym} 500 300 0 0 {name=l42 lab=up_b}
C {lab_pin.sym} 540 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 300 0 0 {name=l44 lab=vdd}
T {12 fins on the 6 fF up input, sized with dn for a static offset under 1 ps} 460 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 300 0 0 {name=N12 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 800 270 0 0 {name=l45 lab=up}
C {lab_pin.sym} 760 300 0 0 {name=l46 lab=up_b}
C {lab_pin.sym} 800 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 300 0 0 {name=l48 lab=vss}
T {12 fins on the 6 fF up input, sized with dn for a static offset under 1 ps} 720 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 300 0 0 {name=N13 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1060 270 0 0 {name=l49 lab=up_c}
C {lab_pin.sym} 1020 300 0 0 {name=l50 lab=up_a}
C {lab_pin.sym} 1060 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 300 0 0 {name=l52 lab=vdd}
T {complement output stage, 12 fins as the true driver} 980 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 300 0 0 {name=N14 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1320 270 0 0 {name=l53 lab=up_c}
C {lab_pin.sym} 1280 300 0 0 {name=l54 lab=up_a}
C {lab_pin.sym} 1320 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l56 lab=vss}
T {complement output stage, 12 fins as the true driver} 1240 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 300 0 0 {name=N15 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1580 270 0 0 {name=l57 lab=upb}
C {lab_pin.sym} 1540 300 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1580 330 0 0 {name=l59 lab=up_c}
C {lab_pin.sym} 1580 300 0 0 {name=l60 lab=vss}
T {pass gate matches inverter delay, 12 fins in series with the driver} 1500 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1820 300 0 0 {name=N16 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1840 270 0 0 {name=l61 lab=upb}
C {lab_pin.sym} 1800 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1840 330 0 0 {name=l63 lab=up_c}
C {lab_pin.sym} 1840 300 0 0 {name=l64 lab=vdd}
T {pass gate matches inverter delay, 12 fins in series with the driver} 1760 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 500 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=dn_m1}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 530 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vdd}
T {reset gate of precharge stack} -60 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 500 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 470 0 0 {name=l69 lab=dn_x}
C {lab_pin.sym} 240 500 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 280 530 0 0 {name=l71 lab=dn_m1}
C {lab_pin.sym} 280 500 0 0 {name=l72 lab=vdd}
T {precharge while clock low} 200 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 500 0 0 {name=N19 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 470 0 0 {name=l73 lab=dn_x}
C {lab_pin.sym} 500 500 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 540 530 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 500 0 0 {name=l76 lab=vss}
T {reset discharge, sets overlap} 460 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 780 500 0 0 {name=N20 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 800 470 0 0 {name=l77 lab=dn_y}
C {lab_pin.sym} 760 500 0 0 {name=l78 lab=dn_x}
C {lab_pin.sym} 800 530 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 800 500 0 0 {name=l80 lab=vdd}
T {restores output on reset, sets overlap} 720 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 500 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 470 0 0 {name=l81 lab=dn_y}
C {lab_pin.sym} 1020 500 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 1060 530 0 0 {name=l83 lab=dn_m2}
C {lab_pin.sym} 1060 500 0 0 {name=l84 lab=vss}
T {evaluate on clock edge} 980 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 500 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 470 0 0 {name=l85 lab=dn_m2}
C {lab_pin.sym} 1280 500 0 0 {name=l86 lab=dn_x}
C {lab_pin.sym} 1320 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 500 0 0 {name=l88 lab=vss}
T {evaluate enabled by precharge} 1240 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 500 0 0 {name=N23 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1580 470 0 0 {name=l89 lab=dn_a}
C {lab_pin.sym} 1540 500 0 0 {name=l90 lab=dn_y}
C {lab_pin.sym} 1580 530 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l92 lab=vdd}
T {isolates dynamic node, 4 fins drive both output paths and hold the reset width} 1500 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1820 500 0 0 {name=N24 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1840 470 0 0 {name=l93 lab=dn_a}
C {lab_pin.sym} 1800 500 0 0 {name=l94 lab=dn_y}
C {lab_pin.sym} 1840 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1840 500 0 0 {name=l96 lab=vss}
T {isolates dynamic node, 4 fins drive both output paths and hold the reset width} 1760 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 700 0 0 {name=N25 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 670 0 0 {name=l97 lab=dn_b}
C {lab_pin.sym} -20 700 0 0 {name=l98 lab=dn_a}
C {lab_pin.sym} 20 730 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l100 lab=vdd}
T {true output first stage, 3 fins into the 5-fin driver} -60 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 700 0 0 {name=N26 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 280 670 0 0 {name=l101 lab=dn_b}
C {lab_pin.sym} 240 700 0 0 {name=l102 lab=dn_a}
C {lab_pin.sym} 280 730 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l104 lab=vss}
T {true output first stage, 3 fins into the 5-fin driver} 200 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 700 0 0 {name=N27 model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 540 670 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 500 700 0 0 {name=l106 lab=dn_b}
C {lab_pin.sym} 540 730 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 540 700 0 0 {name=l108 lab=vdd}
T {5 fins on the 3 fF dn input, half the up load} 460 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 700 0 0 {name=N28 model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 800 670 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 760 700 0 0 {name=l110 lab=dn_b}
C {lab_pin.sym} 800 730 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 800 700 0 0 {name=l112 lab=vss}
T {5 fins on the 3 fF dn input, half the up load} 720 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 700 0 0 {name=N29 model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1060 670 0 0 {name=l113 lab=dn_c}
C {lab_pin.sym} 1020 700 0 0 {name=l114 lab=dn_a}
C {lab_pin.sym} 1060 730 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 700 0 0 {name=l116 lab=vdd}
T {complement output stage, 5 fins as the true driver} 980 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 700 0 0 {name=N30 model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1320 670 0 0 {name=l117 lab=dn_c}
C {lab_pin.sym} 1280 700 0 0 {name=l118 lab=dn_a}
C {lab_pin.sym} 1320 730 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l120 lab=vss}
T {complement output stage, 5 fins as the true driver} 1240 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 700 0 0 {name=N31 model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1580 670 0 0 {name=l121 lab=dnb}
C {lab_pin.sym} 1540 700 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1580 730 0 0 {name=l123 lab=dn_c}
C {lab_pin.sym} 1580 700 0 0 {name=l124 lab=vss}
T {pass gate matches inverter delay, 5 fins in series with the driver} 1500 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1820 700 0 0 {name=N32 model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1840 670 0 0 {name=l125 lab=dnb}
C {lab_pin.sym} 1800 700 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1840 730 0 0 {name=l127 lab=dn_c}
C {lab_pin.sym} 1840 700 0 0 {name=l128 lab=vdd}
T {pass gate matches inverter delay, 5 fins in series with the driver} 1760 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 900 0 0 {name=N33 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l129 lab=rst_0}
C {lab_pin.sym} -20 900 0 0 {name=l130 lab=up_a}
C {lab_pin.sym} 20 930 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l132 lab=vdd}
T {detects up and dn overlap} -60 945 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 900 0 0 {name=N34 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 870 0 0 {name=l133 lab=rst_0}
C {lab_pin.sym} 240 900 0 0 {name=l134 lab=dn_a}
C {lab_pin.sym} 280 930 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l136 lab=vdd}
T {detects up and dn overlap} 200 945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 900 0 0 {name=N35 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 870 0 0 {name=l137 lab=rst_0}
C {lab_pin.sym} 500 900 0 0 {name=l138 lab=up_a}
C {lab_pin.sym} 540 930 0 0 {name=l139 lab=rst_nm}
C {lab_pin.sym} 540 900 0 0 {name=l140 lab=vss}
T {detects up and dn overlap} 460 945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 900 0 0 {name=N36 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 800 870 0 0 {name=l141 lab=rst_nm}
C {lab_pin.sym} 760 900 0 0 {name=l142 lab=dn_a}
C {lab_pin.sym} 800 930 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 800 900 0 0 {name=l144 lab=vss}
T {detects up and dn overlap} 720 945 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 900 0 0 {name=N37 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 870 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 1020 900 0 0 {name=l146 lab=rst_0}
C {lab_pin.sym} 1060 930 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1060 900 0 0 {name=l148 lab=vdd}
T {drives four reset gates} 980 945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 900 0 0 {name=N38 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 870 0 0 {name=l149 lab=rst}
C {lab_pin.sym} 1280 900 0 0 {name=l150 lab=rst_0}
C {lab_pin.sym} 1320 930 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1320 900 0 0 {name=l152 lab=vss}
T {drives four reset gates} 1240 945 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 900 0 0 {name=CW1 value=cwire scale=1}
C {lab_pin.sym} 1560 870 0 0 {name=l153 lab=up_m1}
C {lab_pin.sym} 1560 930 0 0 {name=l154 lab=vss}
T {wire load} 1500 945 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1820 900 0 0 {name=CW2 value=cwire scale=1}
C {lab_pin.sym} 1820 870 0 0 {name=l155 lab=rst}
C {lab_pin.sym} 1820 930 0 0 {name=l156 lab=vss}
T {wire load} 1760 945 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1100 0 0 {name=CW3 value=cwire scale=1}
C {lab_pin.sym} 0 1070 0 0 {name=l157 lab=up_x}
C {lab_pin.sym} 0 1130 0 0 {name=l158 lab=vss}
T {wire load} -60 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 1100 0 0 {name=CW4 value=cwire scale=1}
C {lab_pin.sym} 260 1070 0 0 {name=l159 lab=ref}
C {lab_pin.sym} 260 1130 0 0 {name=l160 lab=vss}
T {wire load} 200 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1100 0 0 {name=CW5 value=cwire scale=1}
C {lab_pin.sym} 520 1070 0 0 {name=l161 lab=up_y}
C {lab_pin.sym} 520 1130 0 0 {name=l162 lab=vss}
T {wire load} 460 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 780 1100 0 0 {name=CW6 value=cwire scale=1}
C {lab_pin.sym} 780 1070 0 0 {name=l163 lab=up_m2}
C {lab_pin.sym} 780 1130 0 0 {name=l164 lab=vss}
T {wire load} 720 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 1100 0 0 {name=CW7 value=cwire scale=1}
C {lab_pin.sym} 1040 1070 0 0 {name=l165 lab=up_a}
C {lab_pin.sym} 1040 1130 0 0 {name=l166 lab=vss}
T {wire load} 980 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1300 1100 0 0 {name=CW8 value=cwire scale=1}
C {lab_pin.sym} 1300 1070 0 0 {name=l167 lab=up_b}
C {lab_pin.sym} 1300 1130 0 0 {name=l168 lab=vss}
T {wire load} 1240 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 1100 0 0 {name=CW9 value=cwire scale=1}
C {lab_pin.sym} 1560 1070 0 0 {name=l169 lab=up}
C {lab_pin.sym} 1560 1130 0 0 {name=l170 lab=vss}
T {wire load} 1500 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1820 1100 0 0 {name=CW10 value=cwire scale=1}
C {lab_pin.sym} 1820 1070 0 0 {name=l171 lab=up_c}
C {lab_pin.sym} 1820 1130 0 0 {name=l172 lab=vss}
T {wire load} 1760 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1300 0 0 {name=CW11 value=cwire scale=1}
C {lab_pin.sym} 0 1270 0 0 {name=l173 lab=upb}
C {lab_pin.sym} 0 1330 0 0 {name=l174 lab=vss}
T {wire load} -60 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 1300 0 0 {name=CW12 value=cwire scale=1}
C {lab_pin.sym} 260 1270 0 0 {name=l175 lab=dn_m1}
C {lab_pin.sym} 260 1330 0 0 {name=l176 lab=vss}
T {wire load} 200 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1300 0 0 {name=CW13 value=cwire scale=1}
C {lab_pin.sym} 520 1270 0 0 {name=l177 lab=dn_x}
C {lab_pin.sym} 520 1330 0 0 {name=l178 lab=vss}
T {wire load} 460 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 780 1300 0 0 {name=CW14 value=cwire scale=1}
C {lab_pin.sym} 780 1270 0 0 {name=l179 lab=fb}
C {lab_pin.sym} 780 1330 0 0 {name=l180 lab=vss}
T {wire load} 720 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 1300 0 0 {name=CW15 value=cwire scale=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l181 lab=dn_y}
C {lab_pin.sym} 1040 1330 0 0 {name=l182 lab=vss}
T {wire load} 980 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1300 1300 0 0 {name=CW16 value=cwire scale=1}
C {lab_pin.sym} 1300 1270 0 0 {name=l183 lab=dn_m2}
C {lab_pin.sym} 1300 1330 0 0 {name=l184 lab=vss}
T {wire load} 1240 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 1300 0 0 {name=CW17 value=cwire scale=1}
C {lab_pin.sym} 1560 1270 0 0 {name=l185 lab=dn_a}
C {lab_pin.sym} 1560 1330 0 0 {name=l186 lab=vss}
T {wire load} 1500 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1820 1300 0 0 {name=CW18 value=cwire scale=1}
C {lab_pin.sym} 1820 1270 0 0 {name=l187 lab=dn_b}
C {lab_pin.sym} 1820 1330 0 0 {name=l188 lab=vss}
T {wire load} 1760 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1500 0 0 {name=CW19 value=cwire scale=1}
C {lab_pin.sym} 0 1470 0 0 {name=l189 lab=dn}
C {lab_pin.sym} 0 1530 0 0 {name=l190 lab=vss}
T {wire load} -60 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 1500 0 0 {name=CW20 value=cwire scale=1}
C {lab_pin.sym} 260 1470 0 0 {name=l191 lab=dn_c}
C {lab_pin.sym} 260 1530 0 0 {name=l192 lab=vss}
T {wire load} 200 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1500 0 0 {name=CW21 value=cwire scale=1}
C {lab_pin.sym} 520 1470 0 0 {name=l193 lab=dnb}
C {lab_pin.sym} 520 1530 0 0 {name=l194 lab=vss}
T {wire load} 460 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 780 1500 0 0 {name=CW22 value=cwire scale=1}
C {lab_pin.sym} 780 1470 0 0 {name=l195 lab=rst_0}
C {lab_pin.sym} 780 1530 0 0 {name=l196 lab=vss}
T {wire load} 720 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 1500 0 0 {name=CW23 value=cwire scale=1}
C {lab_pin.sym} 1040 1470 0 0 {name=l197 lab=rst_nm}
C {lab_pin.sym} 1040 1530 0 0 {name=l198 lab=vss}
T {wire load} 980 1545 0 0 0.2 0.2 {}
