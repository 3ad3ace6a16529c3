v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler.sch  TSPC divide-by-4/5 prescaler} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=mc}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 100 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {fixed, equal ring node loads} -60 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 70 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=vss}
T {fixed, equal ring node loads} 200 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 100 0 0 {name=N3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 540 70 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 500 100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 540 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 100 0 0 {name=l12 lab=vdd}
T {drives twelve clock gates} 460 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 800 70 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 760 100 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 800 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 100 0 0 {name=l16 lab=vss}
T {drives twelve clock gates} 720 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 100 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 70 0 0 {name=l17 lab=ff1_u}
C {lab_pin.sym} 1020 100 0 0 {name=l18 lab=q2b}
C {lab_pin.sym} 1060 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 100 0 0 {name=l20 lab=vdd}
T {input stage pull-up} 980 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 100 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 70 0 0 {name=l21 lab=ff1_u}
C {lab_pin.sym} 1280 100 0 0 {name=l22 lab=q3b}
C {lab_pin.sym} 1320 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 100 0 0 {name=l24 lab=vdd}
T {input stage pull-up} 1240 145 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 100 0 0 {name=N7 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 70 0 0 {name=l25 lab=ff1_s1}
C {lab_pin.sym} 1540 100 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1580 130 0 0 {name=l27 lab=ff1_u}
C {lab_pin.sym} 1580 100 0 0 {name=l28 lab=vdd}
T {input stage clock} 1500 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1820 100 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1840 70 0 0 {name=l29 lab=ff1_s1}
C {lab_pin.sym} 1800 100 0 0 {name=l30 lab=q2b}
C {lab_pin.sym} 1840 130 0 0 {name=l31 lab=ff1_pd0}
C {lab_pin.sym} 1840 100 0 0 {name=l32 lab=vss}
T {input stage pull-down} 1760 145 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 300 0 0 {name=N9 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=ff1_pd0}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=q3b}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {input stage pull-down} -60 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 300 0 0 {name=N10 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 270 0 0 {name=l37 lab=ff1_s2}
C {lab_pin.sym} 240 300 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 280 330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l40 lab=vdd}
T {precharge} 200 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 300 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 270 0 0 {name=l41 lab=ff1_s2}
C {lab_pin.sym} 500 300 0 0 {name=l42 lab=ff1_s1}
C {lab_pin.sym} 540 330 0 0 {name=l43 lab=ff1_m}
C {lab_pin.sym} 540 300 0 0 {name=l44 lab=vss}
T {evaluate} 460 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 300 0 0 {name=N12 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 270 0 0 {name=l45 lab=ff1_m}
C {lab_pin.sym} 760 300 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 800 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 300 0 0 {name=l48 lab=vss}
T {evaluate clock} 720 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 300 0 0 {name=N13 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 270 0 0 {name=l49 lab=q1b}
C {lab_pin.sym} 1020 300 0 0 {name=l50 lab=ff1_s2}
C {lab_pin.sym} 1060 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 300 0 0 {name=l52 lab=vdd}
T {output pull-up} 980 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 300 0 0 {name=N14 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 270 0 0 {name=l53 lab=q1b}
C {lab_pin.sym} 1280 300 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1320 330 0 0 {name=l55 lab=ff1_n}
C {lab_pin.sym} 1320 300 0 0 {name=l56 lab=vss}
T {output clock} 1240 345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 300 0 0 {name=N15 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 270 0 0 {name=l57 lab=ff1_n}
C {lab_pin.sym} 1540 300 0 0 {name=l58 lab=ff1_s2}
C {lab_pin.sym} 1580 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l60 lab=vss}
T {output pull-down} 1500 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1820 300 0 0 {name=N16 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1840 270 0 0 {name=l61 lab=ff2_u}
C {lab_pin.sym} 1800 300 0 0 {name=l62 lab=q1b}
C {lab_pin.sym} 1840 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1840 300 0 0 {name=l64 lab=vdd}
T {input stage pull-up} 1760 345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 500 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=ff2_s1}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 20 530 0 0 {name=l67 lab=ff2_u}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vdd}
T {input stage clock} -60 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 500 0 0 {name=N18 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 470 0 0 {name=l69 lab=ff2_s1}
C {lab_pin.sym} 240 500 0 0 {name=l70 lab=q1b}
C {lab_pin.sym} 280 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l72 lab=vss}
T {input stage pull-down} 200 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 500 0 0 {name=N19 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 470 0 0 {name=l73 lab=ff2_s2}
C {lab_pin.sym} 500 500 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 540 530 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 540 500 0 0 {name=l76 lab=vdd}
T {precharge} 460 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 500 0 0 {name=N20 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 470 0 0 {name=l77 lab=ff2_s2}
C {lab_pin.sym} 760 500 0 0 {name=l78 lab=ff2_s1}
C {lab_pin.sym} 800 530 0 0 {name=l79 lab=ff2_m}
C {lab_pin.sym} 800 500 0 0 {name=l80 lab=vss}
T {evaluate} 720 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 500 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 470 0 0 {name=l81 lab=ff2_m}
C {lab_pin.sym} 1020 500 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1060 530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 500 0 0 {name=l84 lab=vss}
T {evaluate clock} 980 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 500 0 0 {name=N22 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 470 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 1280 500 0 0 {name=l86 lab=ff2_s2}
C {lab_pin.sym} 1320 530 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 500 0 0 {name=l88 lab=vdd}
T {output pull-up} 1240 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 500 0 0 {name=N23 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 470 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 1540 500 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1580 530 0 0 {name=l91 lab=ff2_n}
C {lab_pin.sym} 1580 500 0 0 {name=l92 lab=vss}
T {output clock} 1500 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1820 500 0 0 {name=N24 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1840 470 0 0 {name=l93 lab=ff2_n}
C {lab_pin.sym} 1800 500 0 0 {name=l94 lab=ff2_s2}
C {lab_pin.sym} 1840 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1840 500 0 0 {name=l96 lab=vss}
T {output pull-down} 1760 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 700 0 0 {name=N25 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 0 {name=l97 lab=ff3_u}
C {lab_pin.sym} -20 700 0 0 {name=l98 lab=q2}
C {lab_pin.sym} 20 730 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l100 lab=vdd}
T {input stage pull-up} -60 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 700 0 0 {name=N26 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 670 0 0 {name=l101 lab=ff3_u}
C {lab_pin.sym} 240 700 0 0 {name=l102 lab=mc}
C {lab_pin.sym} 280 730 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l104 lab=vdd}
T {input stage pull-up} 200 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 700 0 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 670 0 0 {name=l105 lab=ff3_s1}
C {lab_pin.sym} 500 700 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 540 730 0 0 {name=l107 lab=ff3_u}
C {lab_pin.sym} 540 700 0 0 {name=l108 lab=vdd}
T {input stage clock} 460 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 700 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 670 0 0 {name=l109 lab=ff3_s1}
C {lab_pin.sym} 760 700 0 0 {name=l110 lab=q2}
C {lab_pin.sym} 800 730 0 0 {name=l111 lab=ff3_pd0}
C {lab_pin.sym} 800 700 0 0 {name=l112 lab=vss}
T {input stage pull-down} 720 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 700 0 0 {name=N29 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 670 0 0 {name=l113 lab=ff3_pd0}
C {lab_pin.sym} 1020 700 0 0 {name=l114 lab=mc}
C {lab_pin.sym} 1060 730 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1060 700 0 0 {name=l116 lab=vss}
T {input stage pull-down} 980 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 700 0 0 {name=N30 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 670 0 0 {name=l117 lab=ff3_s2}
C {lab_pin.sym} 1280 700 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 1320 730 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 700 0 0 {name=l120 lab=vdd}
T {precharge} 1240 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 700 0 0 {name=N31 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 670 0 0 {name=l121 lab=ff3_s2}
C {lab_pin.sym} 1540 700 0 0 {name=l122 lab=ff3_s1}
C {lab_pin.sym} 1580 730 0 0 {name=l123 lab=ff3_m}
C {lab_pin.sym} 1580 700 0 0 {name=l124 lab=vss}
T {evaluate} 1500 745 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1820 700 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1840 670 0 0 {name=l125 lab=ff3_m}
C {lab_pin.sym} 1800 700 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 1840 730 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1840 700 0 0 {name=l128 lab=vss}
T {evaluate clock} 1760 745 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 900 0 0 {name=N33 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l129 lab=q3b}
C {lab_pin.sym} -20 900 0 0 {name=l130 lab=ff3_s2}
C {lab_pin.sym} 20 930 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l132 lab=vdd}
T {output pull-up} -60 945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 900 0 0 {name=N34 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 870 0 0 {name=l133 lab=q3b}
C {lab_pin.sym} 240 900 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 280 930 0 0 {name=l135 lab=ff3_n}
C {lab_pin.sym} 280 900 0 0 {name=l136 lab=vss}
T {output clock} 200 945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 900 0 0 {name=N35 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 870 0 0 {name=l137 lab=ff3_n}
C {lab_pin.sym} 500 900 0 0 {name=l138 lab=ff3_s2}
C {lab_pin.sym} 540 930 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 540 900 0 0 {name=l140 lab=vss}
T {output pull-down} 460 945 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 780 900 0 0 {name=N36 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 870 0 0 {name=l141 lab=q2b}
C {lab_pin.sym} 760 900 0 0 {name=l142 lab=q2}
C {lab_pin.sym} 800 930 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 800 900 0 0 {name=l144 lab=vdd}
T {feedback inverter} 720 945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 900 0 0 {name=N37 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 870 0 0 {name=l145 lab=q2b}
C {lab_pin.sym} 1020 900 0 0 {name=l146 lab=q2}
C {lab_pin.sym} 1060 930 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1060 900 0 0 {name=l148 lab=vss}
T {feedback inverter} 980 945 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 900 0 0 {name=N38 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1320 870 0 0 {name=l149 lab=out}
C {lab_pin.sym} 1280 900 0 0 {name=l150 lab=q2b}
C {lab_pin.sym} 1320 930 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1320 900 0 0 {name=l152 lab=vdd}
T {drives counter clock buffer} 1240 945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 900 0 0 {name=N39 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1580 870 0 0 {name=l153 lab=out}
C {lab_pin.sym} 1540 900 0 0 {name=l154 lab=q2b}
C {lab_pin.sym} 1580 930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l156 lab=vss}
T {drives counter clock buffer} 1500 945 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1820 900 0 0 {name=CW1 value=cwire scale=1}
C {lab_pin.sym} 1820 870 0 0 {name=l157 lab=ckb}
C {lab_pin.sym} 1820 930 0 0 {name=l158 lab=vss}
T {wire load} 1760 945 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1100 0 0 {name=CW2 value=cwire scale=1}
C {lab_pin.sym} 0 1070 0 0 {name=l159 lab=clk}
C {lab_pin.sym} 0 1130 0 0 {name=l160 lab=vss}
T {wire load} -60 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 1100 0 0 {name=CW3 value=cwire scale=1}
C {lab_pin.sym} 260 1070 0 0 {name=l161 lab=ck}
C {lab_pin.sym} 260 1130 0 0 {name=l162 lab=vss}
T {wire load} 200 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1100 0 0 {name=CW4 value=cwire scale=1}
C {lab_pin.sym} 520 1070 0 0 {name=l163 lab=ff1_u}
C {lab_pin.sym} 520 1130 0 0 {name=l164 lab=vss}
T {wire load} 460 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 780 1100 0 0 {name=CW5 value=cwire scale=1}
C {lab_pin.sym} 780 1070 0 0 {name=l165 lab=q2b}
C {lab_pin.sym} 780 1130 0 0 {name=l166 lab=vss}
T {wire load} 720 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 1100 0 0 {name=CW6 value=cwire scale=1}
C {lab_pin.sym} 1040 1070 0 0 {name=l167 lab=q3b}
C {lab_pin.sym} 1040 1130 0 0 {name=l168 lab=vss}
T {wire load} 980 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1300 1100 0 0 {name=CW7 value=cwire scale=1}
C {lab_pin.sym} 1300 1070 0 0 {name=l169 lab=ff1_s1}
C {lab_pin.sym} 1300 1130 0 0 {name=l170 lab=vss}
T {wire load} 1240 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 1100 0 0 {name=CW8 value=cwire scale=1}
C {lab_pin.sym} 1560 1070 0 0 {name=l171 lab=ff1_pd0}
C {lab_pin.sym} 1560 1130 0 0 {name=l172 lab=vss}
T {wire load} 1500 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1820 1100 0 0 {name=CW9 value=cwire scale=1}
C {lab_pin.sym} 1820 1070 0 0 {name=l173 lab=ff1_s2}
C {lab_pin.sym} 1820 1130 0 0 {name=l174 lab=vss}
T {wire load} 1760 1145 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1300 0 0 {name=CW10 value=cwire scale=1}
C {lab_pin.sym} 0 1270 0 0 {name=l175 lab=ff1_m}
C {lab_pin.sym} 0 1330 0 0 {name=l176 lab=vss}
T {wire load} -60 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 1300 0 0 {name=CW11 value=cwire scale=1}
C {lab_pin.sym} 260 1270 0 0 {name=l177 lab=q1b}
C {lab_pin.sym} 260 1330 0 0 {name=l178 lab=vss}
T {wire load} 200 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1300 0 0 {name=CW12 value=cwire scale=1}
C {lab_pin.sym} 520 1270 0 0 {name=l179 lab=ff1_n}
C {lab_pin.sym} 520 1330 0 0 {name=l180 lab=vss}
T {wire load} 460 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 780 1300 0 0 {name=CW13 value=cwire scale=1}
C {lab_pin.sym} 780 1270 0 0 {name=l181 lab=ff2_u}
C {lab_pin.sym} 780 1330 0 0 {name=l182 lab=vss}
T {wire load} 720 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 1300 0 0 {name=CW14 value=cwire scale=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l183 lab=ff2_s1}
C {lab_pin.sym} 1040 1330 0 0 {name=l184 lab=vss}
T {wire load} 980 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1300 1300 0 0 {name=CW15 value=cwire scale=1}
C {lab_pin.sym} 1300 1270 0 0 {name=l185 lab=ff2_s2}
C {lab_pin.sym} 1300 1330 0 0 {name=l186 lab=vss}
T {wire load} 1240 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 1300 0 0 {name=CW16 value=cwire scale=1}
C {lab_pin.sym} 1560 1270 0 0 {name=l187 lab=ff2_m}
C {lab_pin.sym} 1560 1330 0 0 {name=l188 lab=vss}
T {wire load} 1500 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1820 1300 0 0 {name=CW17 value=cwire scale=1}
C {lab_pin.sym} 1820 1270 0 0 {name=l189 lab=q2}
C {lab_pin.sym} 1820 1330 0 0 {name=l190 lab=vss}
T {wire load} 1760 1345 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1500 0 0 {name=CW18 value=cwire scale=1}
C {lab_pin.sym} 0 1470 0 0 {name=l191 lab=ff2_n}
C {lab_pin.sym} 0 1530 0 0 {name=l192 lab=vss}
T {wire load} -60 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 1500 0 0 {name=CW19 value=cwire scale=1}
C {lab_pin.sym} 260 1470 0 0 {name=l193 lab=ff3_u}
C {lab_pin.sym} 260 1530 0 0 {name=l194 lab=vss}
T {wire load} 200 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1500 0 0 {name=CW20 value=cwire scale=1}
C {lab_pin.sym} 520 1470 0 0 {name=l195 lab=mc}
C {lab_pin.sym} 520 1530 0 0 {name=l196 lab=vss}
T {wire load} 460 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 780 1500 0 0 {name=CW21 value=cwire scale=1}
C {lab_pin.sym} 780 1470 0 0 {name=l197 lab=ff3_s1}
C {lab_pin.sym} 780 1530 0 0 {name=l198 lab=vss}
T {wire load} 720 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 1500 0 0 {name=CW22 value=cwire scale=1}
C {lab_pin.sym} 1040 1470 0 0 {name=l199 lab=ff3_pd0}
C {lab_pin.sym} 1040 1530 0 0 {name=l200 lab=vss}
T {wire load} 980 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1300 1500 0 0 {name=CW23 value=cwire scale=1}
C {lab_pin.sym} 1300 1470 0 0 {name=l201 lab=ff3_s2}
C {lab_pin.sym} 1300 1530 0 0 {name=l202 lab=vss}
T {wire load} 1240 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 1500 0 0 {name=CW24 value=cwire scale=1}
C {lab_pin.sym} 1560 1470 0 0 {name=l203 lab=ff3_m}
C {lab_pin.sym} 1560 1530 0 0 {name=l204 lab=vss}
T {wire load} 1500 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1820 1500 0 0 {name=CW25 value=cwire scale=1}
C {lab_pin.sym} 1820 1470 0 0 {name=l205 lab=ff3_n}
C {lab_pin.sym} 1820 1530 0 0 {name=l206 lab=vss}
T {wire load} 1760 1545 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1700 0 0 {name=CW26 value=cwire scale=1}
C {lab_pin.sym} 0 1670 0 0 {name=l207 lab=out}
C {lab_pin.sym} 0 1730 0 0 {name=l208 lab=vss}
T {wire load} -60 1745 0 0 0.2 0.2 {}
