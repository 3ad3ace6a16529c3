v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qdiv.sch  quadrature divide-by-2, master-slave} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=ckb}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=en}
C {opin.sym} -300 -180 0 0 {name=p4 lab=q0}
C {opin.sym} -300 -140 0 0 {name=p5 lab=q90}
C {opin.sym} -300 -100 0 0 {name=p6 lab=q180}
C {opin.sym} -300 -60 0 0 {name=p7 lab=q270}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p9 lab=vss}
T {Master latch, open while ck is high} -100 -100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=qm_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qs}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=vp_m}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=vdd}
T {data, pull-up sized to match the pull-down} 40 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 2 1 {name=l5 lab=qm}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 320 30 2 1 {name=l7 lab=qm_p}
C {lab_pin.sym} 320 0 2 1 {name=l8 lab=vdd}
T {clock next to the output, data settles behind it} 340 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 620 -30 2 1 {name=l9 lab=qm}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 620 30 2 1 {name=l11 lab=qm_n}
C {lab_pin.sym} 620 0 2 1 {name=l12 lab=vss}
T {clock next to the output, data settles behind it} 640 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 920 -30 2 1 {name=l13 lab=qm_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=qs}
C {lab_pin.sym} 920 30 2 1 {name=l15 lab=vn_m}
C {lab_pin.sym} 920 0 2 1 {name=l16 lab=vss}
T {data, resolves in half a period at ss} 940 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1220 -30 2 1 {name=l17 lab=qmb_p}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=qsb}
C {lab_pin.sym} 1220 30 2 1 {name=l19 lab=vp_m}
C {lab_pin.sym} 1220 0 2 1 {name=l20 lab=vdd}
T {data, pull-up sized to match the pull-down} 1240 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 0 0 0 {name=N8 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 2 1 {name=l21 lab=qmb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 1520 30 2 1 {name=l23 lab=qmb_p}
C {lab_pin.sym} 1520 0 2 1 {name=l24 lab=vdd}
T {clock next to the output, data settles behind it} 1540 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N9 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 170 2 1 {name=l25 lab=qmb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 230 2 1 {name=l27 lab=qmb_n}
C {lab_pin.sym} 20 200 2 1 {name=l28 lab=vss}
T {clock next to the output, data settles behind it} 40 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 200 0 0 {name=N10 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 320 170 2 1 {name=l29 lab=qmb_n}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=qsb}
C {lab_pin.sym} 320 230 2 1 {name=l31 lab=vn_m}
C {lab_pin.sym} 320 200 2 1 {name=l32 lab=vss}
T {data, resolves in half a period at ss} 340 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 200 0 0 {name=N11 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 170 2 1 {name=l33 lab=qmb}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=qm}
C {lab_pin.sym} 620 230 2 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 200 2 1 {name=l36 lab=vdd}
T {weak keeper, aligns true and complement} 640 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 200 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 170 2 1 {name=l37 lab=qmb}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=qm}
C {lab_pin.sym} 920 230 2 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 200 2 1 {name=l40 lab=vss}
T {weak keeper, aligns true and complement} 940 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 2 1 {name=l41 lab=qm}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=qmb}
C {lab_pin.sym} 1220 230 2 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 200 2 1 {name=l44 lab=vdd}
T {weak keeper, aligns true and complement} 1240 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 200 0 0 {name=N14 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 2 1 {name=l45 lab=qm}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=qmb}
C {lab_pin.sym} 1520 230 2 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 200 2 1 {name=l48 lab=vss}
T {weak keeper, aligns true and complement} 1540 190 0 0 0.2 0.2 {}
T {Slave latch, open while ckb is high} -100 500 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N21 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 20 570 2 1 {name=l49 lab=qs_p}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=qmb}
C {lab_pin.sym} 20 630 2 1 {name=l51 lab=vp_s}
C {lab_pin.sym} 20 600 2 1 {name=l52 lab=vdd}
T {data, pull-up sized to match the pull-down} 40 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 600 0 0 {name=N22 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 570 2 1 {name=l53 lab=qs}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 320 630 2 1 {name=l55 lab=qs_p}
C {lab_pin.sym} 320 600 2 1 {name=l56 lab=vdd}
T {clock next to the output, data settles behind it} 340 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 600 0 0 {name=N23 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 620 570 2 1 {name=l57 lab=qs}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 620 630 2 1 {name=l59 lab=qs_n}
C {lab_pin.sym} 620 600 2 1 {name=l60 lab=vss}
T {clock next to the output, data settles behind it} 640 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 600 0 0 {name=N24 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 920 570 2 1 {name=l61 lab=qs_n}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=qmb}
C {lab_pin.sym} 920 630 2 1 {name=l63 lab=vn_s}
C {lab_pin.sym} 920 600 2 1 {name=l64 lab=vss}
T {data, resolves in half a period at ss} 940 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 600 0 0 {name=N25 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1220 570 2 1 {name=l65 lab=qsb_p}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=qm}
C {lab_pin.sym} 1220 630 2 1 {name=l67 lab=vp_s}
C {lab_pin.sym} 1220 600 2 1 {name=l68 lab=vdd}
T {data, pull-up sized to match the pull-down} 1240 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 600 0 0 {name=N26 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 570 2 1 {name=l69 lab=qsb}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 1520 630 2 1 {name=l71 lab=qsb_p}
C {lab_pin.sym} 1520 600 2 1 {name=l72 lab=vdd}
T {clock next to the output, data settles behind it} 1540 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=N27 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 770 2 1 {name=l73 lab=qsb}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 830 2 1 {name=l75 lab=qsb_n}
C {lab_pin.sym} 20 800 2 1 {name=l76 lab=vss}
T {clock next to the output, data settles behind it} 40 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 800 0 0 {name=N28 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 320 770 2 1 {name=l77 lab=qsb_n}
C {lab_pin.sym} 280 800 0 0 {name=l78 lab=qm}
C {lab_pin.sym} 320 830 2 1 {name=l79 lab=vn_s}
C {lab_pin.sym} 320 800 2 1 {name=l80 lab=vss}
T {data, resolves in half a period at ss} 340 790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N29 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 770 2 1 {name=l81 lab=qsb}
C {lab_pin.sym} 580 800 0 0 {name=l82 lab=qs}
C {lab_pin.sym} 620 830 2 1 {name=l83 lab=vdd}
C {lab_pin.sym} 620 800 2 1 {name=l84 lab=vdd}
T {weak keeper, aligns true and complement} 640 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 800 0 0 {name=N30 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 770 2 1 {name=l85 lab=qsb}
C {lab_pin.sym} 880 800 0 0 {name=l86 lab=qs}
C {lab_pin.sym} 920 830 2 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 800 2 1 {name=l88 lab=vss}
T {weak keeper, aligns true and complement} 940 790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 800 0 0 {name=N31 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 2 1 {name=l89 lab=qs}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=qsb}
C {lab_pin.sym} 1220 830 2 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 800 2 1 {name=l92 lab=vdd}
T {weak keeper, aligns true and complement} 1240 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 800 0 0 {name=N32 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 770 2 1 {name=l93 lab=qs}
C {lab_pin.sym} 1480 800 0 0 {name=l94 lab=qsb}
C {lab_pin.sym} 1520 830 2 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 800 2 1 {name=l96 lab=vss}
T {weak keeper, aligns true and complement} 1540 790 0 0 0.2 0.2 {}
T {Enable and reset, matched on every node} -100 1100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 2 1 {name=l97 lab=enb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=en}
C {lab_pin.sym} 20 1230 2 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 2 1 {name=l100 lab=vdd}
C {asap7/nfet.sym} 300 1200 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 1170 2 1 {name=l101 lab=enb}
C {lab_pin.sym} 280 1200 0 0 {name=l102 lab=en}
C {lab_pin.sym} 320 1230 2 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 1200 2 1 {name=l104 lab=vss}
C {asap7/pfet.sym} 600 1200 0 0 {name=N15 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 620 1170 2 1 {name=l105 lab=vp_m}
C {lab_pin.sym} 580 1200 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 620 1230 2 1 {name=l107 lab=vdd}
C {lab_pin.sym} 620 1200 2 1 {name=l108 lab=vdd}
T {cuts the stages while en is low} 640 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1200 0 0 {name=N16 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 920 1170 2 1 {name=l109 lab=vn_m}
C {lab_pin.sym} 880 1200 0 0 {name=l110 lab=en}
C {lab_pin.sym} 920 1230 2 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 1200 2 1 {name=l112 lab=vss}
T {cuts the stages while en is low} 940 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1200 0 0 {name=N17 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 2 1 {name=l113 lab=qm}
C {lab_pin.sym} 1180 1200 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 1220 1230 2 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1200 2 1 {name=l116 lab=vss}
T {holds the output low while en is low} 1240 1190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 1200 0 0 {name=N18 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 1170 2 1 {name=l117 lab=qm}
C {lab_pin.sym} 1480 1200 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1520 1230 2 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 1200 2 1 {name=l120 lab=vdd}
T {off, matches the load of the other node} 1540 1190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1400 0 0 {name=N19 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 2 1 {name=l121 lab=qmb}
C {lab_pin.sym} -20 1400 0 0 {name=l122 lab=en}
C {lab_pin.sym} 20 1430 2 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1400 2 1 {name=l124 lab=vdd}
T {holds the complement high while en is low} 40 1390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1400 0 0 {name=N20 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 1370 2 1 {name=l125 lab=qmb}
C {lab_pin.sym} 280 1400 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 320 1430 2 1 {name=l127 lab=vss}
C {lab_pin.sym} 320 1400 2 1 {name=l128 lab=vss}
T {off, matches the load of the other node} 340 1390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1400 0 0 {name=N33 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 620 1370 2 1 {name=l129 lab=vp_s}
C {lab_pin.sym} 580 1400 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 620 1430 2 1 {name=l131 lab=vdd}
C {lab_pin.sym} 620 1400 2 1 {name=l132 lab=vdd}
T {cuts the stages while en is low} 640 1390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1400 0 0 {name=N34 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 920 1370 2 1 {name=l133 lab=vn_s}
C {lab_pin.sym} 880 1400 0 0 {name=l134 lab=en}
C {lab_pin.sym} 920 1430 2 1 {name=l135 lab=vss}
C {lab_pin.sym} 920 1400 2 1 {name=l136 lab=vss}
T {cuts the stages while en is low} 940 1390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1400 0 0 {name=N35 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 1370 2 1 {name=l137 lab=qs}
C {lab_pin.sym} 1180 1400 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 1220 1430 2 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 1400 2 1 {name=l140 lab=vss}
T {holds the output low while en is low} 1240 1390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 1400 0 0 {name=N36 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 1370 2 1 {name=l141 lab=qs}
C {lab_pin.sym} 1480 1400 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1520 1430 2 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1520 1400 2 1 {name=l144 lab=vdd}
T {off, matches the load of the other node} 1540 1390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=N37 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 2 1 {name=l145 lab=qsb}
C {lab_pin.sym} -20 1600 0 0 {name=l146 lab=en}
C {lab_pin.sym} 20 1630 2 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1600 2 1 {name=l148 lab=vdd}
T {holds the complement high while en is low} 40 1590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1600 0 0 {name=N38 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 1570 2 1 {name=l149 lab=qsb}
C {lab_pin.sym} 280 1600 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 320 1630 2 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 1600 2 1 {name=l152 lab=vss}
T {off, matches the load of the other node} 340 1590 0 0 0.2 0.2 {}
T {Output buffers} -100 1900 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2000 0 0 {name=N39 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 1970 2 1 {name=l153 lab=q0_b}
C {lab_pin.sym} -20 2000 0 0 {name=l154 lab=qm}
C {lab_pin.sym} 20 2030 2 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2000 2 1 {name=l156 lab=vdd}
T {light load on the latch node} 40 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 2000 0 0 {name=N40 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 1970 2 1 {name=l157 lab=q0_b}
C {lab_pin.sym} 280 2000 0 0 {name=l158 lab=qm}
C {lab_pin.sym} 320 2030 2 1 {name=l159 lab=vss}
C {lab_pin.sym} 320 2000 2 1 {name=l160 lab=vss}
T {light load on the latch node} 340 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2000 0 0 {name=N41 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 620 1970 2 1 {name=l161 lab=q0}
C {lab_pin.sym} 580 2000 0 0 {name=l162 lab=q0_b}
C {lab_pin.sym} 620 2030 2 1 {name=l163 lab=vdd}
C {lab_pin.sym} 620 2000 2 1 {name=l164 lab=vdd}
T {serializer clock input, INVx4 and 4 fF} 640 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 2000 0 0 {name=N42 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 920 1970 2 1 {name=l165 lab=q0}
C {lab_pin.sym} 880 2000 0 0 {name=l166 lab=q0_b}
C {lab_pin.sym} 920 2030 2 1 {name=l167 lab=vss}
C {lab_pin.sym} 920 2000 2 1 {name=l168 lab=vss}
T {serializer clock input, INVx4 and 4 fF} 940 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 2000 0 0 {name=N43 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 1970 2 1 {name=l169 lab=q90_b}
C {lab_pin.sym} 1180 2000 0 0 {name=l170 lab=qs}
C {lab_pin.sym} 1220 2030 2 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1220 2000 2 1 {name=l172 lab=vdd}
T {light load on the latch node} 1240 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 2000 0 0 {name=N44 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 1970 2 1 {name=l173 lab=q90_b}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=qs}
C {lab_pin.sym} 1520 2030 2 1 {name=l175 lab=vss}
C {lab_pin.sym} 1520 2000 2 1 {name=l176 lab=vss}
T {light load on the latch node} 1540 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2200 0 0 {name=N45 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 2170 2 1 {name=l177 lab=q90}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=q90_b}
C {lab_pin.sym} 20 2230 2 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2200 2 1 {name=l180 lab=vdd}
T {serializer clock input, INVx4 and 4 fF} 40 2190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 2200 0 0 {name=N46 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 320 2170 2 1 {name=l181 lab=q90}
C {lab_pin.sym} 280 2200 0 0 {name=l182 lab=q90_b}
C {lab_pin.sym} 320 2230 2 1 {name=l183 lab=vss}
C {lab_pin.sym} 320 2200 2 1 {name=l184 lab=vss}
T {serializer clock input, INVx4 and 4 fF} 340 2190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2200 0 0 {name=N47 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 620 2170 2 1 {name=l185 lab=q180_b}
C {lab_pin.sym} 580 2200 0 0 {name=l186 lab=qmb}
C {lab_pin.sym} 620 2230 2 1 {name=l187 lab=vdd}
C {lab_pin.sym} 620 2200 2 1 {name=l188 lab=vdd}
T {light load on the latch node} 640 2190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 2200 0 0 {name=N48 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 920 2170 2 1 {name=l189 lab=q180_b}
C {lab_pin.sym} 880 2200 0 0 {name=l190 lab=qmb}
C {lab_pin.sym} 920 2230 2 1 {name=l191 lab=vss}
C {lab_pin.sym} 920 2200 2 1 {name=l192 lab=vss}
T {light load on the latch node} 940 2190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 2200 0 0 {name=N49 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1220 2170 2 1 {name=l193 lab=q180}
C {lab_pin.sym} 1180 2200 0 0 {name=l194 lab=q180_b}
C {lab_pin.sym} 1220 2230 2 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1220 2200 2 1 {name=l196 lab=vdd}
T {serializer clock input, INVx4 and 4 fF} 1240 2190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 2200 0 0 {name=N50 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 2170 2 1 {name=l197 lab=q180}
C {lab_pin.sym} 1480 2200 0 0 {name=l198 lab=q180_b}
C {lab_pin.sym} 1520 2230 2 1 {name=l199 lab=vss}
C {lab_pin.sym} 1520 2200 2 1 {name=l200 lab=vss}
T {serializer clock input, INVx4 and 4 fF} 1540 2190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2400 0 0 {name=N51 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 2370 2 1 {name=l201 lab=q270_b}
C {lab_pin.sym} -20 2400 0 0 {name=l202 lab=qsb}
C {lab_pin.sym} 20 2430 2 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 2400 2 1 {name=l204 lab=vdd}
T {light load on the latch node} 40 2390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 2400 0 0 {name=N52 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 2370 2 1 {name=l205 lab=q270_b}
C {lab_pin.sym} 280 2400 0 0 {name=l206 lab=qsb}
C {lab_pin.sym} 320 2430 2 1 {name=l207 lab=vss}
C {lab_pin.sym} 320 2400 2 1 {name=l208 lab=vss}
T {light load on the latch node} 340 2390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2400 0 0 {name=N53 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 620 2370 2 1 {name=l209 lab=q270}
C {lab_pin.sym} 580 2400 0 0 {name=l210 lab=q270_b}
C {lab_pin.sym} 620 2430 2 1 {name=l211 lab=vdd}
C {lab_pin.sym} 620 2400 2 1 {name=l212 lab=vdd}
T {serializer clock input, INVx4 and 4 fF} 640 2390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 2400 0 0 {name=N54 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 920 2370 2 1 {name=l213 lab=q270}
C {lab_pin.sym} 880 2400 0 0 {name=l214 lab=q270_b}
C {lab_pin.sym} 920 2430 2 1 {name=l215 lab=vss}
C {lab_pin.sym} 920 2400 2 1 {name=l216 lab=vss}
T {serializer clock input, INVx4 and 4 fF} 940 2390 0 0 0.2 0.2 {}
T {Wire loads} -100 2700 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 2800 0 0 {name=Cw1 value=cwire scale=1}
C {lab_pin.sym} 0 2770 0 0 {name=l217 lab=qm}
C {lab_pin.sym} 0 2830 0 0 {name=l218 lab=vss}
C {asap7/cap.sym} 120 2800 0 0 {name=Cw2 value=cwire scale=1}
C {lab_pin.sym} 120 2770 0 0 {name=l219 lab=qmb}
C {lab_pin.sym} 120 2830 0 0 {name=l220 lab=vss}
C {asap7/cap.sym} 240 2800 0 0 {name=Cw3 value=cwire scale=1}
C {lab_pin.sym} 240 2770 0 0 {name=l221 lab=qs}
C {lab_pin.sym} 240 2830 0 0 {name=l222 lab=vss}
C {asap7/cap.sym} 360 2800 0 0 {name=Cw4 value=cwire scale=1}
C {lab_pin.sym} 360 2770 0 0 {name=l223 lab=qsb}
C {lab_pin.sym} 360 2830 0 0 {name=l224 lab=vss}
C {asap7/cap.sym} 480 2800 0 0 {name=Cw5 value=cwire scale=1}
C {lab_pin.sym} 480 2770 0 0 {name=l225 lab=q0_b}
C {lab_pin.sym} 480 2830 0 0 {name=l226 lab=vss}
C {asap7/cap.sym} 600 2800 0 0 {name=Cw6 value=cwire scale=1}
C {lab_pin.sym} 600 2770 0 0 {name=l227 lab=q90_b}
C {lab_pin.sym} 600 2830 0 0 {name=l228 lab=vss}
C {asap7/cap.sym} 720 2800 0 0 {name=Cw7 value=cwire scale=1}
C {lab_pin.sym} 720 2770 0 0 {name=l229 lab=q180_b}
C {lab_pin.sym} 720 2830 0 0 {name=l230 lab=vss}
C {asap7/cap.sym} 840 2800 0 0 {name=Cw8 value=cwire scale=1}
C {lab_pin.sym} 840 2770 0 0 {name=l231 lab=q270_b}
C {lab_pin.sym} 840 2830 0 0 {name=l232 lab=vss}
C {asap7/cap.sym} 960 2800 0 0 {name=Cw9 value=cwire scale=1}
C {lab_pin.sym} 960 2770 0 0 {name=l233 lab=q0}
C {lab_pin.sym} 960 2830 0 0 {name=l234 lab=vss}
C {asap7/cap.sym} 1080 2800 0 0 {name=Cw10 value=cwire scale=1}
C {lab_pin.sym} 1080 2770 0 0 {name=l235 lab=q90}
C {lab_pin.sym} 1080 2830 0 0 {name=l236 lab=vss}
C {asap7/cap.sym} 1200 2800 0 0 {name=Cw11 value=cwire scale=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l237 lab=q180}
C {lab_pin.sym} 1200 2830 0 0 {name=l238 lab=vss}
C {asap7/cap.sym} 1320 2800 0 0 {name=Cw12 value=cwire scale=1}
C {lab_pin.sym} 1320 2770 0 0 {name=l239 lab=q270}
C {lab_pin.sym} 1320 2830 0 0 {name=l240 lab=vss}
