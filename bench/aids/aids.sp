* ----------------------------------------------------------------------------
* aids.sp  behavioural stand-ins for loop bring-up
* ----------------------------------------------------------------------------
* These stand in for the transistor blocks only while the loop bench is being
* brought up. They are bench aids and never part of the IP.

* detector
.subckt pfd_aid ref fb up upb dn dnb vdd vss treset=40p
abridge  [ref fb] [dref dfb] adc_aid
aup      one dref zero_up reset_up  dup dupb  dff_aid
adn      one dfb  zero_dn reset_dn  ddn ddnb  dff_aid
aand     [dup ddn] dboth and_aid
adelay   dboth dreset buffer_aid
aset0    zero_up zero_aid
aset1    zero_dn zero_aid
aone     one one_aid
ashare1  dreset reset_up buffer0_aid
ashare2  dreset reset_dn buffer0_aid
aout     [dup dupb ddn ddnb] [up upb dn dnb] dac_aid
.model adc_aid   adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model dac_aid   dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model dff_aid   d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12)
.model and_aid   d_and(rise_delay=5e-12 fall_delay=5e-12)
.model buffer_aid  d_buffer(rise_delay={treset} fall_delay=5e-12)
.model buffer0_aid d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model zero_aid  d_pulldown
.model one_aid   d_pullup
.ends pfd_aid

* pump: UP sinks, DN sources
.subckt cp_aid up upb dn dnb trim4 trim3 trim2 trim1 trim0 force1 force0
+ iref vcal_lo vcal_mid vcal_hi out c1 vdd vss icp=49.5u
bsink   out vss i = {icp} * (v(up)  > 0.35 ? 1 : 0)
bsource vdd out i = {icp} * (v(dn)  > 0.35 ? 1 : 0)
.ends cp_aid

.subckt cpbias_aid en iref vcal_lo vcal_mid vcal_hi vdd vss
rlo  vcal_lo  vss 1meg
rmid vcal_mid vss 1meg
rhi  vcal_hi  vss 1meg
riref iref vss 1meg
.ends cpbias_aid

* oscillator: f = f0 + kvco (vctrl - v0), kvco negative
.subckt vco_aid vctrl band3 band2 band1 band0 o1 o2 o3 vdd vss f0=7.5g v0=0.325 kvco=-3.5g phase0=0
bfreq  phase vss i = -({f0} + {kvco} * (v(vctrl) - {v0})) * (time > 0 ? 1 : 0)
rphase phase vss 1e15
cphase phase vss 1 ic={phase0}
bo1 d1 vss v = 0.35 + 0.35 * tanh(20 * sin(6.283185307 * v(phase)))
bo2 d2 vss v = 0.35 + 0.35 * tanh(20 * sin(6.283185307 * (v(phase) - 0.3333333)))
bo3 d3 vss v = 0.35 + 0.35 * tanh(20 * sin(6.283185307 * (v(phase) - 0.6666667)))
ro1 d1 o1 100
ro2 d2 o2 100
ro3 d3 o3 100
.ends vco_aid

* divider: the prescaler passes its clock, the counters divide by n
.subckt prescaler_aid clk mc out vdd vss
bout drive vss v = v(clk)
rout drive out 100
rmc mc vss 1meg
.ends prescaler_aid

.subckt counters_aid clk s2 s1 s0 mc fdiv cal_clk vdd vss n=30
aclk  [clk] [dclk] adc_div
adiv  dclk dfdiv div_aid
aout  [dfdiv dfdiv] [fdiv cal_clk] dac_div
bmc mc vss v = 0
.model adc_div adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model dac_div dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model div_aid d_fdiv(div_factor={n} high_cycles={n/2} i_count={n/2} rise_delay=5e-12 fall_delay=5e-12)
.ends counters_aid

.subckt outbuf_aid in out vdd vss
bout drive vss v = v(in)
rout drive out 100
.ends outbuf_aid

.subckt lpf_aid in c1 out vss c3=56f
r1 in c1 {8.6k * rscale}
c1 c1 vss {14.6p * cscale}
c2 in vss {0.30p * cscale}
r3 in out {15k * rscale}
c3 out vss {c3 * cscale}
.ends lpf_aid
