v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmp.sch  window comparators: c1 against the tracking taps, decided on the falling reference edge} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=c1}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=tap_hi}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=tap_lo}
C {opin.sym} -300 -240 0 0 {name=p5 lab=above}
C {opin.sym} -300 -200 0 0 {name=p6 lab=below}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=vss}
T {Clock: ref buffered, so that the reference line sees one small gate} -100 -100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=refb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=vdd}
T {first stage, 2 fins: a light load on ref} 40 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 2 1 {name=l5 lab=refb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 30 2 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 2 1 {name=l8 lab=vss}
T {first stage, 2 fins} 340 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 620 -30 2 1 {name=l9 lab=clk}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 620 30 2 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 2 1 {name=l12 lab=vdd}
T {drives two tails and eight reset gates} 640 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 920 -30 2 1 {name=l13 lab=clk}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 920 30 2 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 2 1 {name=l16 lab=vss}
T {low while ref is low: the decision follows the falling edge} 940 -10 0 0 0.2 0.2 {}
T {Comparator hi: PMOS-input StrongARM, inputs near 0.31 to 0.34 V, above when c1 is above tap_hi} -100 200 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N5 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 270 2 1 {name=l17 lab=hi_t}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 330 2 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 2 1 {name=l20 lab=vdd}
T {tail, 16 fins, on while ref is low} 40 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 300 0 0 {name=N6 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 320 270 2 1 {name=l21 lab=hi_a}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 320 330 2 1 {name=l23 lab=hi_t}
C {lab_pin.sym} 320 300 2 1 {name=l24 lab=vdd}
T {input, 48 fins: pair offset 4.1 mV sigma} 340 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 300 0 0 {name=N7 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 620 270 2 1 {name=l25 lab=hi_b}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=tap_hi}
C {lab_pin.sym} 620 330 2 1 {name=l27 lab=hi_t}
C {lab_pin.sym} 620 300 2 1 {name=l28 lab=vdd}
T {input, 48 fins: about 2.6 fF on its tap} 640 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N8 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 570 2 1 {name=l29 lab=hi_oa}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=hi_ob}
C {lab_pin.sym} 20 630 2 1 {name=l31 lab=hi_a}
C {lab_pin.sym} 20 600 2 1 {name=l32 lab=vdd}
T {latch PMOS, 8 fins} 40 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 600 0 0 {name=N9 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 320 570 2 1 {name=l33 lab=hi_ob}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=hi_oa}
C {lab_pin.sym} 320 630 2 1 {name=l35 lab=hi_b}
C {lab_pin.sym} 320 600 2 1 {name=l36 lab=vdd}
T {latch PMOS, 8 fins} 340 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 600 0 0 {name=N10 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 620 570 2 1 {name=l37 lab=hi_oa}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=hi_ob}
C {lab_pin.sym} 620 630 2 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 2 1 {name=l40 lab=vss}
T {latch NMOS, 8 fins} 640 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 600 0 0 {name=N11 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 920 570 2 1 {name=l41 lab=hi_ob}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=hi_oa}
C {lab_pin.sym} 920 630 2 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 600 2 1 {name=l44 lab=vss}
T {latch NMOS, 8 fins} 940 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N12 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 870 2 1 {name=l45 lab=hi_a}
C {lab_pin.sym} -20 900 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 20 930 2 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 900 2 1 {name=l48 lab=vss}
T {reset to vss while ref is high} 40 890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 900 0 0 {name=N13 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 870 2 1 {name=l49 lab=hi_b}
C {lab_pin.sym} 280 900 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 320 930 2 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 900 2 1 {name=l52 lab=vss}
T {reset to vss while ref is high} 340 890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 900 0 0 {name=N14 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 870 2 1 {name=l53 lab=hi_oa}
C {lab_pin.sym} 580 900 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 620 930 2 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 900 2 1 {name=l56 lab=vss}
T {reset to vss while ref is high} 640 890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 900 0 0 {name=N15 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 870 2 1 {name=l57 lab=hi_ob}
C {lab_pin.sym} 880 900 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 920 930 2 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 900 2 1 {name=l60 lab=vss}
T {reset to vss while ref is high} 940 890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=N16 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 1170 2 1 {name=l61 lab=hi_m0}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=hi_oa}
C {lab_pin.sym} 20 1230 2 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1200 2 1 {name=l64 lab=vdd}
T {NOR latch, series PMOS} 40 1190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1200 0 0 {name=N17 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 1170 2 1 {name=l65 lab=above}
C {lab_pin.sym} 280 1200 0 0 {name=l66 lab=hi_qb}
C {lab_pin.sym} 320 1230 2 1 {name=l67 lab=hi_m0}
C {lab_pin.sym} 320 1200 2 1 {name=l68 lab=vdd}
T {NOR latch, series PMOS} 340 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1500 0 0 {name=N18 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1470 2 1 {name=l69 lab=above}
C {lab_pin.sym} -20 1500 0 0 {name=l70 lab=hi_oa}
C {lab_pin.sym} 20 1530 2 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1500 2 1 {name=l72 lab=vss}
T {NOR latch} 40 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1500 0 0 {name=N19 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1470 2 1 {name=l73 lab=above}
C {lab_pin.sym} 280 1500 0 0 {name=l74 lab=hi_qb}
C {lab_pin.sym} 320 1530 2 1 {name=l75 lab=vss}
C {lab_pin.sym} 320 1500 2 1 {name=l76 lab=vss}
T {NOR latch} 340 1490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1200 0 0 {name=N20 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 1170 2 1 {name=l77 lab=hi_m1}
C {lab_pin.sym} 580 1200 0 0 {name=l78 lab=hi_ob}
C {lab_pin.sym} 620 1230 2 1 {name=l79 lab=vdd}
C {lab_pin.sym} 620 1200 2 1 {name=l80 lab=vdd}
T {NOR latch, series PMOS} 640 1190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1200 0 0 {name=N21 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 1170 2 1 {name=l81 lab=hi_qb}
C {lab_pin.sym} 880 1200 0 0 {name=l82 lab=above}
C {lab_pin.sym} 920 1230 2 1 {name=l83 lab=hi_m1}
C {lab_pin.sym} 920 1200 2 1 {name=l84 lab=vdd}
T {NOR latch, series PMOS} 940 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 1500 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1470 2 1 {name=l85 lab=hi_qb}
C {lab_pin.sym} 580 1500 0 0 {name=l86 lab=hi_ob}
C {lab_pin.sym} 620 1530 2 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 1500 2 1 {name=l88 lab=vss}
T {NOR latch} 640 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1500 0 0 {name=N23 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 1470 2 1 {name=l89 lab=hi_qb}
C {lab_pin.sym} 880 1500 0 0 {name=l90 lab=above}
C {lab_pin.sym} 920 1530 2 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 1500 2 1 {name=l92 lab=vss}
T {NOR latch} 940 1490 0 0 0.2 0.2 {}
T {Comparator lo: PMOS-input StrongARM, inputs near 0.31 to 0.34 V, below when c1 is below tap_lo} -100 1900 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2000 0 0 {name=N24 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 1970 2 1 {name=l93 lab=lo_t}
C {lab_pin.sym} -20 2000 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 20 2030 2 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 2000 2 1 {name=l96 lab=vdd}
T {tail, 16 fins, on while ref is low} 40 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2000 0 0 {name=N25 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 320 1970 2 1 {name=l97 lab=lo_a}
C {lab_pin.sym} 280 2000 0 0 {name=l98 lab=c1}
C {lab_pin.sym} 320 2030 2 1 {name=l99 lab=lo_t}
C {lab_pin.sym} 320 2000 2 1 {name=l100 lab=vdd}
T {input, 48 fins: pair offset 4.1 mV sigma} 340 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2000 0 0 {name=N26 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 620 1970 2 1 {name=l101 lab=lo_b}
C {lab_pin.sym} 580 2000 0 0 {name=l102 lab=tap_lo}
C {lab_pin.sym} 620 2030 2 1 {name=l103 lab=lo_t}
C {lab_pin.sym} 620 2000 2 1 {name=l104 lab=vdd}
T {input, 48 fins: about 2.6 fF on its tap} 640 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2300 0 0 {name=N27 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 2270 2 1 {name=l105 lab=lo_oa}
C {lab_pin.sym} -20 2300 0 0 {name=l106 lab=lo_ob}
C {lab_pin.sym} 20 2330 2 1 {name=l107 lab=lo_a}
C {lab_pin.sym} 20 2300 2 1 {name=l108 lab=vdd}
T {latch PMOS, 8 fins} 40 2290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2300 0 0 {name=N28 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 320 2270 2 1 {name=l109 lab=lo_ob}
C {lab_pin.sym} 280 2300 0 0 {name=l110 lab=lo_oa}
C {lab_pin.sym} 320 2330 2 1 {name=l111 lab=lo_b}
C {lab_pin.sym} 320 2300 2 1 {name=l112 lab=vdd}
T {latch PMOS, 8 fins} 340 2290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 2300 0 0 {name=N29 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 620 2270 2 1 {name=l113 lab=lo_oa}
C {lab_pin.sym} 580 2300 0 0 {name=l114 lab=lo_ob}
C {lab_pin.sym} 620 2330 2 1 {name=l115 lab=vss}
C {lab_pin.sym} 620 2300 2 1 {name=l116 lab=vss}
T {latch NMOS, 8 fins} 640 2290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 2300 0 0 {name=N30 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 920 2270 2 1 {name=l117 lab=lo_ob}
C {lab_pin.sym} 880 2300 0 0 {name=l118 lab=lo_oa}
C {lab_pin.sym} 920 2330 2 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 2300 2 1 {name=l120 lab=vss}
T {latch NMOS, 8 fins} 940 2290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2600 0 0 {name=N31 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 2570 2 1 {name=l121 lab=lo_a}
C {lab_pin.sym} -20 2600 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 20 2630 2 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 2600 2 1 {name=l124 lab=vss}
T {reset to vss while ref is high} 40 2590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 2600 0 0 {name=N32 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 2570 2 1 {name=l125 lab=lo_b}
C {lab_pin.sym} 280 2600 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 320 2630 2 1 {name=l127 lab=vss}
C {lab_pin.sym} 320 2600 2 1 {name=l128 lab=vss}
T {reset to vss while ref is high} 340 2590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 2600 0 0 {name=N33 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 2570 2 1 {name=l129 lab=lo_oa}
C {lab_pin.sym} 580 2600 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 620 2630 2 1 {name=l131 lab=vss}
C {lab_pin.sym} 620 2600 2 1 {name=l132 lab=vss}
T {reset to vss while ref is high} 640 2590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 2600 0 0 {name=N34 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 2570 2 1 {name=l133 lab=lo_ob}
C {lab_pin.sym} 880 2600 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 920 2630 2 1 {name=l135 lab=vss}
C {lab_pin.sym} 920 2600 2 1 {name=l136 lab=vss}
T {reset to vss while ref is high} 940 2590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2900 0 0 {name=N35 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 2870 2 1 {name=l137 lab=lo_m0}
C {lab_pin.sym} -20 2900 0 0 {name=l138 lab=lo_ob}
C {lab_pin.sym} 20 2930 2 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 2900 2 1 {name=l140 lab=vdd}
T {NOR latch, series PMOS} 40 2890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2900 0 0 {name=N36 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 2870 2 1 {name=l141 lab=below}
C {lab_pin.sym} 280 2900 0 0 {name=l142 lab=lo_qb}
C {lab_pin.sym} 320 2930 2 1 {name=l143 lab=lo_m0}
C {lab_pin.sym} 320 2900 2 1 {name=l144 lab=vdd}
T {NOR latch, series PMOS} 340 2890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3200 0 0 {name=N37 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3170 2 1 {name=l145 lab=below}
C {lab_pin.sym} -20 3200 0 0 {name=l146 lab=lo_ob}
C {lab_pin.sym} 20 3230 2 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 3200 2 1 {name=l148 lab=vss}
T {NOR latch} 40 3190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 3200 0 0 {name=N38 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 3170 2 1 {name=l149 lab=below}
C {lab_pin.sym} 280 3200 0 0 {name=l150 lab=lo_qb}
C {lab_pin.sym} 320 3230 2 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 3200 2 1 {name=l152 lab=vss}
T {NOR latch} 340 3190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2900 0 0 {name=N39 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 2870 2 1 {name=l153 lab=lo_m1}
C {lab_pin.sym} 580 2900 0 0 {name=l154 lab=lo_oa}
C {lab_pin.sym} 620 2930 2 1 {name=l155 lab=vdd}
C {lab_pin.sym} 620 2900 2 1 {name=l156 lab=vdd}
T {NOR latch, series PMOS} 640 2890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 2900 0 0 {name=N40 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 2870 2 1 {name=l157 lab=lo_qb}
C {lab_pin.sym} 880 2900 0 0 {name=l158 lab=below}
C {lab_pin.sym} 920 2930 2 1 {name=l159 lab=lo_m1}
C {lab_pin.sym} 920 2900 2 1 {name=l160 lab=vdd}
T {NOR latch, series PMOS} 940 2890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 3200 0 0 {name=N41 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 3170 2 1 {name=l161 lab=lo_qb}
C {lab_pin.sym} 580 3200 0 0 {name=l162 lab=lo_oa}
C {lab_pin.sym} 620 3230 2 1 {name=l163 lab=vss}
C {lab_pin.sym} 620 3200 2 1 {name=l164 lab=vss}
T {NOR latch} 640 3190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 3200 0 0 {name=N42 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 3170 2 1 {name=l165 lab=lo_qb}
C {lab_pin.sym} 880 3200 0 0 {name=l166 lab=below}
C {lab_pin.sym} 920 3230 2 1 {name=l167 lab=vss}
C {lab_pin.sym} 920 3200 2 1 {name=l168 lab=vss}
T {NOR latch} 940 3190 0 0 0.2 0.2 {}
T {Wire loads} -100 3700 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 3800 0 0 {name=Cw1 value=cwire scale=1}
C {lab_pin.sym} 0 3770 0 0 {name=l169 lab=ref}
C {lab_pin.sym} 0 3830 0 0 {name=l170 lab=vss}
C {asap7/cap.sym} 120 3800 0 0 {name=Cw2 value=cwire scale=1}
C {lab_pin.sym} 120 3770 0 0 {name=l171 lab=refb}
C {lab_pin.sym} 120 3830 0 0 {name=l172 lab=vss}
C {asap7/cap.sym} 240 3800 0 0 {name=Cw3 value=cwire scale=1}
C {lab_pin.sym} 240 3770 0 0 {name=l173 lab=clk}
C {lab_pin.sym} 240 3830 0 0 {name=l174 lab=vss}
C {asap7/cap.sym} 360 3800 0 0 {name=Cw4 value=cwire scale=1}
C {lab_pin.sym} 360 3770 0 0 {name=l175 lab=c1}
C {lab_pin.sym} 360 3830 0 0 {name=l176 lab=vss}
C {asap7/cap.sym} 480 3800 0 0 {name=Cw5 value=cwire scale=1}
C {lab_pin.sym} 480 3770 0 0 {name=l177 lab=tap_hi}
C {lab_pin.sym} 480 3830 0 0 {name=l178 lab=vss}
C {asap7/cap.sym} 600 3800 0 0 {name=Cw6 value=cwire scale=1}
C {lab_pin.sym} 600 3770 0 0 {name=l179 lab=tap_lo}
C {lab_pin.sym} 600 3830 0 0 {name=l180 lab=vss}
C {asap7/cap.sym} 720 3800 0 0 {name=Cw7 value=cwire scale=1}
C {lab_pin.sym} 720 3770 0 0 {name=l181 lab=above}
C {lab_pin.sym} 720 3830 0 0 {name=l182 lab=vss}
C {asap7/cap.sym} 840 3800 0 0 {name=Cw8 value=cwire scale=1}
C {lab_pin.sym} 840 3770 0 0 {name=l183 lab=below}
C {lab_pin.sym} 840 3830 0 0 {name=l184 lab=vss}
C {asap7/cap.sym} 960 3800 0 0 {name=Cw9 value=cwire scale=1}
C {lab_pin.sym} 960 3770 0 0 {name=l185 lab=hi_t}
C {lab_pin.sym} 960 3830 0 0 {name=l186 lab=vss}
C {asap7/cap.sym} 1080 3800 0 0 {name=Cw10 value=cwire scale=1}
C {lab_pin.sym} 1080 3770 0 0 {name=l187 lab=hi_a}
C {lab_pin.sym} 1080 3830 0 0 {name=l188 lab=vss}
C {asap7/cap.sym} 0 3950 0 0 {name=Cw11 value=cwire scale=1}
C {lab_pin.sym} 0 3920 0 0 {name=l189 lab=hi_b}
C {lab_pin.sym} 0 3980 0 0 {name=l190 lab=vss}
C {asap7/cap.sym} 120 3950 0 0 {name=Cw12 value=cwire scale=1}
C {lab_pin.sym} 120 3920 0 0 {name=l191 lab=hi_oa}
C {lab_pin.sym} 120 3980 0 0 {name=l192 lab=vss}
C {asap7/cap.sym} 240 3950 0 0 {name=Cw13 value=cwire scale=1}
C {lab_pin.sym} 240 3920 0 0 {name=l193 lab=hi_ob}
C {lab_pin.sym} 240 3980 0 0 {name=l194 lab=vss}
C {asap7/cap.sym} 360 3950 0 0 {name=Cw14 value=cwire scale=1}
C {lab_pin.sym} 360 3920 0 0 {name=l195 lab=hi_qb}
C {lab_pin.sym} 360 3980 0 0 {name=l196 lab=vss}
C {asap7/cap.sym} 480 3950 0 0 {name=Cw15 value=cwire scale=1}
C {lab_pin.sym} 480 3920 0 0 {name=l197 lab=hi_m0}
C {lab_pin.sym} 480 3980 0 0 {name=l198 lab=vss}
C {asap7/cap.sym} 600 3950 0 0 {name=Cw16 value=cwire scale=1}
C {lab_pin.sym} 600 3920 0 0 {name=l199 lab=hi_m1}
C {lab_pin.sym} 600 3980 0 0 {name=l200 lab=vss}
C {asap7/cap.sym} 720 3950 0 0 {name=Cw17 value=cwire scale=1}
C {lab_pin.sym} 720 3920 0 0 {name=l201 lab=lo_t}
C {lab_pin.sym} 720 3980 0 0 {name=l202 lab=vss}
C {asap7/cap.sym} 840 3950 0 0 {name=Cw18 value=cwire scale=1}
C {lab_pin.sym} 840 3920 0 0 {name=l203 lab=lo_a}
C {lab_pin.sym} 840 3980 0 0 {name=l204 lab=vss}
C {asap7/cap.sym} 960 3950 0 0 {name=Cw19 value=cwire scale=1}
C {lab_pin.sym} 960 3920 0 0 {name=l205 lab=lo_b}
C {lab_pin.sym} 960 3980 0 0 {name=l206 lab=vss}
C {asap7/cap.sym} 1080 3950 0 0 {name=Cw20 value=cwire scale=1}
C {lab_pin.sym} 1080 3920 0 0 {name=l207 lab=lo_oa}
C {lab_pin.sym} 1080 3980 0 0 {name=l208 lab=vss}
C {asap7/cap.sym} 0 4100 0 0 {name=Cw21 value=cwire scale=1}
C {lab_pin.sym} 0 4070 0 0 {name=l209 lab=lo_ob}
C {lab_pin.sym} 0 4130 0 0 {name=l210 lab=vss}
C {asap7/cap.sym} 120 4100 0 0 {name=Cw22 value=cwire scale=1}
C {lab_pin.sym} 120 4070 0 0 {name=l211 lab=lo_qb}
C {lab_pin.sym} 120 4130 0 0 {name=l212 lab=vss}
C {asap7/cap.sym} 240 4100 0 0 {name=Cw23 value=cwire scale=1}
C {lab_pin.sym} 240 4070 0 0 {name=l213 lab=lo_m0}
C {lab_pin.sym} 240 4130 0 0 {name=l214 lab=vss}
C {asap7/cap.sym} 360 4100 0 0 {name=Cw24 value=cwire scale=1}
C {lab_pin.sym} 360 4070 0 0 {name=l215 lab=lo_m1}
C {lab_pin.sym} 360 4130 0 0 {name=l216 lab=vss}
