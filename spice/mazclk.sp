* ----------------------------------------------------------------------------
* mazclk.sp  PLL top level, leaf blocks connected
* ----------------------------------------------------------------------------

.subckt mazclk ref en s2 s1 s0 band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 force1 force0 qen
+ clk_out q0 q90 q180 q270 fdiv cal_clk above below vctrl vddr vdd vss

* detector and pump; their local nets carry twice the estimated wire load
* (cwire 0.30 fF), the layout step of this IP on a kit with no analog layout
xpfd     ref fdiv up upb dn dnb vdd vss                          pfd cwire=0.30f
xcpbias  en iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd vss  cpbias
xcp      up upb dn dnb trim4 trim3 trim2 trim1 trim0 force1 force0
+        iref vcal_lo vcal_mid vcal_hi cpout c1 vdd vss          cp cwire=0.30f
xlpf     cpout c1 vctrl vss                                      lpf

* window comparators of the tracking path, on the top of C1
xvcmp    ref c1 tap_hi tap_lo above below vdd vss               vcmp

* oscillator and output
xvco     vctrl band3 band2 band1 band0 o1 o2 o3 vddr vdd vss     vco
xoutbuf  o1 clk_out vdd vss                                      outbuf

* quarter-rate output; the clocks run in both modes and qen holds the latches
xqclk    clk_out ck ckb vdd vss                                  qclk
xqdiv    ck ckb qen q0 q90 q180 q270 vdd vss                     qdiv

* feedback divider
xpre     o2 mc pre_out vdd vss                                   prescaler
xcount   pre_out s2 s1 s0 mc fdiv cal_clk vdd vss                counters
.ends mazclk
