v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmp.sch  window comparators on the tracking taps} -400 -500 0 0 0.5 0.5 {}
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
T {first stage, a light load on ref} 40 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 2 1 {name=l5 lab=refb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 30 2 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 2 1 {name=l8 lab=vss}
T {first stage} 340 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 620 -30 2 1 {name=l9 lab=clk}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 620 30 2 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 2 1 {name=l12 lab=vdd}
T {drives two tails, eight resets, four latch gates} 640 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 920 -30 2 1 {name=l13 lab=clk}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 920 30 2 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 2 1 {name=l16 lab=vss}
T {clk low while ref is low} 940 -10 0 0 0.2 0.2 {}
T {Comparator hi: PMOS-input StrongARM, above when c1 is above tap_hi} -100 200 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N5 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 270 2 1 {name=l17 lab=hi_t}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 330 2 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 2 1 {name=l20 lab=vdd}
T {tail, 16 fins, on while ref is low} 40 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 300 0 0 {name=N6 model=pmos_slvt l=20n nfin=256}
C {lab_pin.sym} 320 270 2 1 {name=l21 lab=hi_a}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 320 330 2 1 {name=l23 lab=hi_t}
C {lab_pin.sym} 320 300 2 1 {name=l24 lab=vdd}
T {input, 256 fins: 1.8 mV sigma for the pair} 340 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 300 0 0 {name=N7 model=pmos_slvt l=20n nfin=256}
C {lab_pin.sym} 620 270 2 1 {name=l25 lab=hi_b}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=tap_hi}
C {lab_pin.sym} 620 330 2 1 {name=l27 lab=hi_t}
C {lab_pin.sym} 620 300 2 1 {name=l28 lab=vdd}
T {input, matched to the c1 side} 640 290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N8 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 20 570 2 1 {name=l29 lab=hi_oa}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=hi_ob}
C {lab_pin.sym} 20 630 2 1 {name=l31 lab=hi_a}
C {lab_pin.sym} 20 600 2 1 {name=l32 lab=vdd}
T {latch PMOS, 24 fins: its offset reaches the input divided by the gain} 40 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 600 0 0 {name=N9 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 320 570 2 1 {name=l33 lab=hi_ob}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=hi_oa}
C {lab_pin.sym} 320 630 2 1 {name=l35 lab=hi_b}
C {lab_pin.sym} 320 600 2 1 {name=l36 lab=vdd}
T {latch PMOS, 24 fins} 340 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 600 0 0 {name=N10 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 620 570 2 1 {name=l37 lab=hi_oa}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=hi_ob}
C {lab_pin.sym} 620 630 2 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 2 1 {name=l40 lab=vss}
T {latch NMOS, 24 fins} 640 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 600 0 0 {name=N11 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 920 570 2 1 {name=l41 lab=hi_ob}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=hi_oa}
C {lab_pin.sym} 920 630 2 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 600 2 1 {name=l44 lab=vss}
T {latch NMOS, 24 fins} 940 590 0 0 0.2 0.2 {}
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
C {asap7/pfet.sym} 0 1200 0 0 {name=N16 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 2 1 {name=l61 lab=hi_da}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=hi_oa}
C {lab_pin.sym} 20 1230 2 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1200 2 1 {name=l64 lab=vdd}
T {load on oa, equal to ob's} 40 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1200 0 0 {name=N17 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1170 2 1 {name=l65 lab=hi_da}
C {lab_pin.sym} 280 1200 0 0 {name=l66 lab=hi_oa}
C {lab_pin.sym} 320 1230 2 1 {name=l67 lab=vss}
C {lab_pin.sym} 320 1200 2 1 {name=l68 lab=vss}
T {load on oa, equal to ob's} 340 1190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1200 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 2 1 {name=l69 lab=hi_db}
C {lab_pin.sym} 580 1200 0 0 {name=l70 lab=hi_ob}
C {lab_pin.sym} 620 1230 2 1 {name=l71 lab=vdd}
C {lab_pin.sym} 620 1200 2 1 {name=l72 lab=vdd}
T {load on ob, equal to oa's} 640 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1200 0 0 {name=N19 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 1170 2 1 {name=l73 lab=hi_db}
C {lab_pin.sym} 880 1200 0 0 {name=l74 lab=hi_ob}
C {lab_pin.sym} 920 1230 2 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 1200 2 1 {name=l76 lab=vss}
T {load on ob, equal to oa's} 940 1190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1500 0 0 {name=N20 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1470 2 1 {name=l77 lab=hi_f1}
C {lab_pin.sym} -20 1500 0 0 {name=l78 lab=hi_db}
C {lab_pin.sym} 20 1530 2 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 1500 2 1 {name=l80 lab=vdd}
T {latch input, inverts the decision} 40 1490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1500 0 0 {name=N21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1470 2 1 {name=l81 lab=hi_m}
C {lab_pin.sym} 280 1500 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 320 1530 2 1 {name=l83 lab=hi_f1}
C {lab_pin.sym} 320 1500 2 1 {name=l84 lab=vdd}
T {open while ref is low, shut as the reset starts} 340 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 1500 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1470 2 1 {name=l85 lab=hi_m}
C {lab_pin.sym} 580 1500 0 0 {name=l86 lab=refb}
C {lab_pin.sym} 620 1530 2 1 {name=l87 lab=hi_f2}
C {lab_pin.sym} 620 1500 2 1 {name=l88 lab=vss}
T {open while ref is low, shut a gate before the reset} 640 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1500 0 0 {name=N23 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 1470 2 1 {name=l89 lab=hi_f2}
C {lab_pin.sym} 880 1500 0 0 {name=l90 lab=hi_db}
C {lab_pin.sym} 920 1530 2 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 1500 2 1 {name=l92 lab=vss}
T {latch input} 940 1490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1800 0 0 {name=N24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 2 1 {name=l93 lab=hi_q}
C {lab_pin.sym} -20 1800 0 0 {name=l94 lab=hi_m}
C {lab_pin.sym} 20 1830 2 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1800 2 1 {name=l96 lab=vdd}
T {latch node inverter} 40 1790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1800 0 0 {name=N25 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1770 2 1 {name=l97 lab=hi_q}
C {lab_pin.sym} 280 1800 0 0 {name=l98 lab=hi_m}
C {lab_pin.sym} 320 1830 2 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 1800 2 1 {name=l100 lab=vss}
T {latch node inverter} 340 1790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1800 0 0 {name=N26 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1770 2 1 {name=l101 lab=hi_k1}
C {lab_pin.sym} 580 1800 0 0 {name=l102 lab=hi_q}
C {lab_pin.sym} 620 1830 2 1 {name=l103 lab=vdd}
C {lab_pin.sym} 620 1800 2 1 {name=l104 lab=vdd}
T {keeper, holds the decision while ref is high} 640 1790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1800 0 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 1770 2 1 {name=l105 lab=hi_m}
C {lab_pin.sym} 880 1800 0 0 {name=l106 lab=refb}
C {lab_pin.sym} 920 1830 2 1 {name=l107 lab=hi_k1}
C {lab_pin.sym} 920 1800 2 1 {name=l108 lab=vdd}
T {keeper, on while ref is high} 940 1790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2100 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2070 2 1 {name=l109 lab=hi_m}
C {lab_pin.sym} -20 2100 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 20 2130 2 1 {name=l111 lab=hi_k2}
C {lab_pin.sym} 20 2100 2 1 {name=l112 lab=vss}
T {keeper, on while ref is high} 40 2090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 2100 0 0 {name=N29 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 2070 2 1 {name=l113 lab=hi_k2}
C {lab_pin.sym} 280 2100 0 0 {name=l114 lab=hi_q}
C {lab_pin.sym} 320 2130 2 1 {name=l115 lab=vss}
C {lab_pin.sym} 320 2100 2 1 {name=l116 lab=vss}
T {keeper} 340 2090 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2100 0 0 {name=N30 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 2070 2 1 {name=l117 lab=above}
C {lab_pin.sym} 580 2100 0 0 {name=l118 lab=hi_q}
C {lab_pin.sym} 620 2130 2 1 {name=l119 lab=vdd}
C {lab_pin.sym} 620 2100 2 1 {name=l120 lab=vdd}
T {output driver to the controller} 640 2090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 2100 0 0 {name=N31 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 2070 2 1 {name=l121 lab=above}
C {lab_pin.sym} 880 2100 0 0 {name=l122 lab=hi_q}
C {lab_pin.sym} 920 2130 2 1 {name=l123 lab=vss}
C {lab_pin.sym} 920 2100 2 1 {name=l124 lab=vss}
T {output driver to the controller} 940 2090 0 0 0.2 0.2 {}
T {Comparator lo: PMOS-input StrongARM, below when c1 is below tap_lo} -100 2300 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2400 0 0 {name=N32 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 2370 2 1 {name=l125 lab=lo_t}
C {lab_pin.sym} -20 2400 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 20 2430 2 1 {name=l127 lab=vdd}
C {lab_pin.sym} 20 2400 2 1 {name=l128 lab=vdd}
T {tail, 16 fins, on while ref is low} 40 2390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2400 0 0 {name=N33 model=pmos_slvt l=20n nfin=256}
C {lab_pin.sym} 320 2370 2 1 {name=l129 lab=lo_a}
C {lab_pin.sym} 280 2400 0 0 {name=l130 lab=c1}
C {lab_pin.sym} 320 2430 2 1 {name=l131 lab=lo_t}
C {lab_pin.sym} 320 2400 2 1 {name=l132 lab=vdd}
T {input, 256 fins: 1.8 mV sigma for the pair} 340 2390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2400 0 0 {name=N34 model=pmos_slvt l=20n nfin=256}
C {lab_pin.sym} 620 2370 2 1 {name=l133 lab=lo_b}
C {lab_pin.sym} 580 2400 0 0 {name=l134 lab=tap_lo}
C {lab_pin.sym} 620 2430 2 1 {name=l135 lab=lo_t}
C {lab_pin.sym} 620 2400 2 1 {name=l136 lab=vdd}
T {input, matched to the c1 side} 640 2390 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2700 0 0 {name=N35 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 20 2670 2 1 {name=l137 lab=lo_oa}
C {lab_pin.sym} -20 2700 0 0 {name=l138 lab=lo_ob}
C {lab_pin.sym} 20 2730 2 1 {name=l139 lab=lo_a}
C {lab_pin.sym} 20 2700 2 1 {name=l140 lab=vdd}
T {latch PMOS, 24 fins: its offset reaches the input divided by the gain} 40 2690 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2700 0 0 {name=N36 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 320 2670 2 1 {name=l141 lab=lo_ob}
C {lab_pin.sym} 280 2700 0 0 {name=l142 lab=lo_oa}
C {lab_pin.sym} 320 2730 2 1 {name=l143 lab=lo_b}
C {lab_pin.sym} 320 2700 2 1 {name=l144 lab=vdd}
T {latch PMOS, 24 fins} 340 2690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 2700 0 0 {name=N37 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 620 2670 2 1 {name=l145 lab=lo_oa}
C {lab_pin.sym} 580 2700 0 0 {name=l146 lab=lo_ob}
C {lab_pin.sym} 620 2730 2 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 2700 2 1 {name=l148 lab=vss}
T {latch NMOS, 24 fins} 640 2690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 2700 0 0 {name=N38 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 920 2670 2 1 {name=l149 lab=lo_ob}
C {lab_pin.sym} 880 2700 0 0 {name=l150 lab=lo_oa}
C {lab_pin.sym} 920 2730 2 1 {name=l151 lab=vss}
C {lab_pin.sym} 920 2700 2 1 {name=l152 lab=vss}
T {latch NMOS, 24 fins} 940 2690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3000 0 0 {name=N39 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 2970 2 1 {name=l153 lab=lo_a}
C {lab_pin.sym} -20 3000 0 0 {name=l154 lab=clk}
C {lab_pin.sym} 20 3030 2 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 3000 2 1 {name=l156 lab=vss}
T {reset to vss while ref is high} 40 2990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 3000 0 0 {name=N40 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 2970 2 1 {name=l157 lab=lo_b}
C {lab_pin.sym} 280 3000 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 320 3030 2 1 {name=l159 lab=vss}
C {lab_pin.sym} 320 3000 2 1 {name=l160 lab=vss}
T {reset to vss while ref is high} 340 2990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 3000 0 0 {name=N41 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 2970 2 1 {name=l161 lab=lo_oa}
C {lab_pin.sym} 580 3000 0 0 {name=l162 lab=clk}
C {lab_pin.sym} 620 3030 2 1 {name=l163 lab=vss}
C {lab_pin.sym} 620 3000 2 1 {name=l164 lab=vss}
T {reset to vss while ref is high} 640 2990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 3000 0 0 {name=N42 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 2970 2 1 {name=l165 lab=lo_ob}
C {lab_pin.sym} 880 3000 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 920 3030 2 1 {name=l167 lab=vss}
C {lab_pin.sym} 920 3000 2 1 {name=l168 lab=vss}
T {reset to vss while ref is high} 940 2990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3300 0 0 {name=N43 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3270 2 1 {name=l169 lab=lo_da}
C {lab_pin.sym} -20 3300 0 0 {name=l170 lab=lo_oa}
C {lab_pin.sym} 20 3330 2 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 3300 2 1 {name=l172 lab=vdd}
T {load on oa, equal to ob's} 40 3290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 3300 0 0 {name=N44 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 3270 2 1 {name=l173 lab=lo_da}
C {lab_pin.sym} 280 3300 0 0 {name=l174 lab=lo_oa}
C {lab_pin.sym} 320 3330 2 1 {name=l175 lab=vss}
C {lab_pin.sym} 320 3300 2 1 {name=l176 lab=vss}
T {load on oa, equal to ob's} 340 3290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 3300 0 0 {name=N45 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 3270 2 1 {name=l177 lab=lo_db}
C {lab_pin.sym} 580 3300 0 0 {name=l178 lab=lo_ob}
C {lab_pin.sym} 620 3330 2 1 {name=l179 lab=vdd}
C {lab_pin.sym} 620 3300 2 1 {name=l180 lab=vdd}
T {load on ob, equal to oa's} 640 3290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 3300 0 0 {name=N46 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 3270 2 1 {name=l181 lab=lo_db}
C {lab_pin.sym} 880 3300 0 0 {name=l182 lab=lo_ob}
C {lab_pin.sym} 920 3330 2 1 {name=l183 lab=vss}
C {lab_pin.sym} 920 3300 2 1 {name=l184 lab=vss}
T {load on ob, equal to oa's} 940 3290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3600 0 0 {name=N47 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3570 2 1 {name=l185 lab=lo_f1}
C {lab_pin.sym} -20 3600 0 0 {name=l186 lab=lo_da}
C {lab_pin.sym} 20 3630 2 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 3600 2 1 {name=l188 lab=vdd}
T {latch input, inverts the decision} 40 3590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 3600 0 0 {name=N48 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 3570 2 1 {name=l189 lab=lo_m}
C {lab_pin.sym} 280 3600 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 320 3630 2 1 {name=l191 lab=lo_f1}
C {lab_pin.sym} 320 3600 2 1 {name=l192 lab=vdd}
T {open while ref is low, shut as the reset starts} 340 3590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 3600 0 0 {name=N49 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 3570 2 1 {name=l193 lab=lo_m}
C {lab_pin.sym} 580 3600 0 0 {name=l194 lab=refb}
C {lab_pin.sym} 620 3630 2 1 {name=l195 lab=lo_f2}
C {lab_pin.sym} 620 3600 2 1 {name=l196 lab=vss}
T {open while ref is low, shut a gate before the reset} 640 3590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 3600 0 0 {name=N50 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 3570 2 1 {name=l197 lab=lo_f2}
C {lab_pin.sym} 880 3600 0 0 {name=l198 lab=lo_da}
C {lab_pin.sym} 920 3630 2 1 {name=l199 lab=vss}
C {lab_pin.sym} 920 3600 2 1 {name=l200 lab=vss}
T {latch input} 940 3590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3900 0 0 {name=N51 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 3870 2 1 {name=l201 lab=lo_q}
C {lab_pin.sym} -20 3900 0 0 {name=l202 lab=lo_m}
C {lab_pin.sym} 20 3930 2 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 3900 2 1 {name=l204 lab=vdd}
T {latch node inverter} 40 3890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 3900 0 0 {name=N52 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 3870 2 1 {name=l205 lab=lo_q}
C {lab_pin.sym} 280 3900 0 0 {name=l206 lab=lo_m}
C {lab_pin.sym} 320 3930 2 1 {name=l207 lab=vss}
C {lab_pin.sym} 320 3900 2 1 {name=l208 lab=vss}
T {latch node inverter} 340 3890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 3900 0 0 {name=N53 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 3870 2 1 {name=l209 lab=lo_k1}
C {lab_pin.sym} 580 3900 0 0 {name=l210 lab=lo_q}
C {lab_pin.sym} 620 3930 2 1 {name=l211 lab=vdd}
C {lab_pin.sym} 620 3900 2 1 {name=l212 lab=vdd}
T {keeper, holds the decision while ref is high} 640 3890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 3900 0 0 {name=N54 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 3870 2 1 {name=l213 lab=lo_m}
C {lab_pin.sym} 880 3900 0 0 {name=l214 lab=refb}
C {lab_pin.sym} 920 3930 2 1 {name=l215 lab=lo_k1}
C {lab_pin.sym} 920 3900 2 1 {name=l216 lab=vdd}
T {keeper, on while ref is high} 940 3890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 4200 0 0 {name=N55 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 4170 2 1 {name=l217 lab=lo_m}
C {lab_pin.sym} -20 4200 0 0 {name=l218 lab=clk}
C {lab_pin.sym} 20 4230 2 1 {name=l219 lab=lo_k2}
C {lab_pin.sym} 20 4200 2 1 {name=l220 lab=vss}
T {keeper, on while ref is high} 40 4190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 4200 0 0 {name=N56 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 4170 2 1 {name=l221 lab=lo_k2}
C {lab_pin.sym} 280 4200 0 0 {name=l222 lab=lo_q}
C {lab_pin.sym} 320 4230 2 1 {name=l223 lab=vss}
C {lab_pin.sym} 320 4200 2 1 {name=l224 lab=vss}
T {keeper} 340 4190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 4200 0 0 {name=N57 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 4170 2 1 {name=l225 lab=below}
C {lab_pin.sym} 580 4200 0 0 {name=l226 lab=lo_q}
C {lab_pin.sym} 620 4230 2 1 {name=l227 lab=vdd}
C {lab_pin.sym} 620 4200 2 1 {name=l228 lab=vdd}
T {output driver to the controller} 640 4190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 4200 0 0 {name=N58 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 4170 2 1 {name=l229 lab=below}
C {lab_pin.sym} 880 4200 0 0 {name=l230 lab=lo_q}
C {lab_pin.sym} 920 4230 2 1 {name=l231 lab=vss}
C {lab_pin.sym} 920 4200 2 1 {name=l232 lab=vss}
T {output driver to the controller} 940 4190 0 0 0.2 0.2 {}
T {Wire loads} -100 4400 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 4600 0 0 {name=Cw1 value=cwire scale=1}
C {lab_pin.sym} 0 4570 0 0 {name=l233 lab=refb}
C {lab_pin.sym} 0 4630 0 0 {name=l234 lab=vss}
C {asap7/cap.sym} 120 4600 0 0 {name=Cw2 value=cwire scale=1}
C {lab_pin.sym} 120 4570 0 0 {name=l235 lab=clk}
C {lab_pin.sym} 120 4630 0 0 {name=l236 lab=vss}
C {asap7/cap.sym} 240 4600 0 0 {name=Cw3 value=cwire scale=1}
C {lab_pin.sym} 240 4570 0 0 {name=l237 lab=hi_t}
C {lab_pin.sym} 240 4630 0 0 {name=l238 lab=vss}
C {asap7/cap.sym} 360 4600 0 0 {name=Cw4 value=cwire scale=1}
C {lab_pin.sym} 360 4570 0 0 {name=l239 lab=hi_a}
C {lab_pin.sym} 360 4630 0 0 {name=l240 lab=vss}
C {asap7/cap.sym} 480 4600 0 0 {name=Cw5 value=cwire scale=1}
C {lab_pin.sym} 480 4570 0 0 {name=l241 lab=hi_b}
C {lab_pin.sym} 480 4630 0 0 {name=l242 lab=vss}
C {asap7/cap.sym} 600 4600 0 0 {name=Cw6 value=cwire scale=1}
C {lab_pin.sym} 600 4570 0 0 {name=l243 lab=hi_oa}
C {lab_pin.sym} 600 4630 0 0 {name=l244 lab=vss}
C {asap7/cap.sym} 720 4600 0 0 {name=Cw7 value=cwire scale=1}
C {lab_pin.sym} 720 4570 0 0 {name=l245 lab=hi_ob}
C {lab_pin.sym} 720 4630 0 0 {name=l246 lab=vss}
C {asap7/cap.sym} 840 4600 0 0 {name=Cw8 value=cwire scale=1}
C {lab_pin.sym} 840 4570 0 0 {name=l247 lab=hi_da}
C {lab_pin.sym} 840 4630 0 0 {name=l248 lab=vss}
C {asap7/cap.sym} 960 4600 0 0 {name=Cw9 value=cwire scale=1}
C {lab_pin.sym} 960 4570 0 0 {name=l249 lab=hi_db}
C {lab_pin.sym} 960 4630 0 0 {name=l250 lab=vss}
C {asap7/cap.sym} 1080 4600 0 0 {name=Cw10 value=cwire scale=1}
C {lab_pin.sym} 1080 4570 0 0 {name=l251 lab=hi_m}
C {lab_pin.sym} 1080 4630 0 0 {name=l252 lab=vss}
C {asap7/cap.sym} 0 4750 0 0 {name=Cw11 value=cwire scale=1}
C {lab_pin.sym} 0 4720 0 0 {name=l253 lab=hi_q}
C {lab_pin.sym} 0 4780 0 0 {name=l254 lab=vss}
C {asap7/cap.sym} 120 4750 0 0 {name=Cw12 value=cwire scale=1}
C {lab_pin.sym} 120 4720 0 0 {name=l255 lab=lo_t}
C {lab_pin.sym} 120 4780 0 0 {name=l256 lab=vss}
C {asap7/cap.sym} 240 4750 0 0 {name=Cw13 value=cwire scale=1}
C {lab_pin.sym} 240 4720 0 0 {name=l257 lab=lo_a}
C {lab_pin.sym} 240 4780 0 0 {name=l258 lab=vss}
C {asap7/cap.sym} 360 4750 0 0 {name=Cw14 value=cwire scale=1}
C {lab_pin.sym} 360 4720 0 0 {name=l259 lab=lo_b}
C {lab_pin.sym} 360 4780 0 0 {name=l260 lab=vss}
C {asap7/cap.sym} 480 4750 0 0 {name=Cw15 value=cwire scale=1}
C {lab_pin.sym} 480 4720 0 0 {name=l261 lab=lo_oa}
C {lab_pin.sym} 480 4780 0 0 {name=l262 lab=vss}
C {asap7/cap.sym} 600 4750 0 0 {name=Cw16 value=cwire scale=1}
C {lab_pin.sym} 600 4720 0 0 {name=l263 lab=lo_ob}
C {lab_pin.sym} 600 4780 0 0 {name=l264 lab=vss}
C {asap7/cap.sym} 720 4750 0 0 {name=Cw17 value=cwire scale=1}
C {lab_pin.sym} 720 4720 0 0 {name=l265 lab=lo_da}
C {lab_pin.sym} 720 4780 0 0 {name=l266 lab=vss}
C {asap7/cap.sym} 840 4750 0 0 {name=Cw18 value=cwire scale=1}
C {lab_pin.sym} 840 4720 0 0 {name=l267 lab=lo_db}
C {lab_pin.sym} 840 4780 0 0 {name=l268 lab=vss}
C {asap7/cap.sym} 960 4750 0 0 {name=Cw19 value=cwire scale=1}
C {lab_pin.sym} 960 4720 0 0 {name=l269 lab=lo_m}
C {lab_pin.sym} 960 4780 0 0 {name=l270 lab=vss}
C {asap7/cap.sym} 1080 4750 0 0 {name=Cw20 value=cwire scale=1}
C {lab_pin.sym} 1080 4720 0 0 {name=l271 lab=lo_q}
C {lab_pin.sym} 1080 4780 0 0 {name=l272 lab=vss}
C {asap7/cap.sym} 0 4900 0 0 {name=Cw21 value=cwire scale=1}
C {lab_pin.sym} 0 4870 0 0 {name=l273 lab=above}
C {lab_pin.sym} 0 4930 0 0 {name=l274 lab=vss}
C {asap7/cap.sym} 120 4900 0 0 {name=Cw22 value=cwire scale=1}
C {lab_pin.sym} 120 4870 0 0 {name=l275 lab=below}
C {lab_pin.sym} 120 4930 0 0 {name=l276 lab=vss}
