* mazclk force settling: C1 and the pump node through the force switches
* ----------------------------------------------------------------------------
* force_settle.sp  the calibration force moving the filter between levels
* ----------------------------------------------------------------------------
* The trim part of a calibration as the controller runs it: the force goes
* from vcal_mid to vcal_lo, waits 8 reference cycles (32 ns, GAP_CYCLES of
* mazclk_sequencer.sv), holds a 128-cycle count window (512 ns), goes to
* vcal_hi with the same wait and window, and returns to vcal_mid with the
* same wait before release. The pump is idle on the real filter and the vco
* input. Read: the error of vctrl and C1 at the end of each wait against the
* level at the end of the window, and the mean error of vctrl over each count
* window, which the counter integrates; kvco_error_pct is the error that the
* two means put into the trim's frequency slope over vcal_hi - vcal_lo.

.option method=trap

* Supplies and static controls: switches idle, trim code 7
vdd    vdd    0  {vdd}
vup    up     0  0
vupb   upb    0  {vdd}
vdn    dn     0  0
vdnb   dnb    0  {vdd}
vtrim4 trim4  0  0
vtrim3 trim3  0  0
vtrim2 trim2  0  {vdd}
vtrim1 trim1  0  {vdd}
vtrim0 trim0  0  {vdd}

* force 10 (vcal_mid) until 20 ns, 01 (vcal_lo) until 564 ns, 11 (vcal_hi)
* until 1108 ns, then 10 (vcal_mid)
vfrc1  force1 0  pwl(0 {vdd} 20n {vdd} 20.02n 0 564n 0 564.02n {vdd})
vfrc0  force0 0  pwl(0 0 20n 0 20.02n {vdd} 1108n {vdd} 1108.02n 0)

xbias  vdd iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 cpbias
xpump  up upb dn dnb trim4 trim3 trim2 trim1 trim0 force1 force0 iref
+      vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
xlpf   out c1 vctrl 0 lpf
* vco input, as the loop bench measures it at tt
cin    vctrl  0  19.3f

.nodeset v(iref)=0.3 v(xbias.ag)=0.45 v(c1)=0.325 v(out)=0.325 v(vctrl)=0.325

.tran 20p 1300n

.control
set tstop = 1300e-9
run
let tlast = time[length(time)-1]
if tlast < $tstop * 0.9999
  echo "Error: transient stopped at $&tlast of $tstop"
  quit 1
end
* vcal_lo: change at 20 ns, window 52 to 564 ns
meas tran lo_c1_32  find v(c1)    at=52n
meas tran lo_vc_32  find v(vctrl) at=52n
meas tran lo_c1     find v(c1)    at=564n
meas tran lo_vc     find v(vctrl) at=564n
meas tran lo_vc_avg avg  v(vctrl) from=52n to=564n
* vcal_hi: change at 564 ns, window 596 to 1108 ns
meas tran hi_c1_32  find v(c1)    at=596n
meas tran hi_vc_32  find v(vctrl) at=596n
meas tran hi_c1     find v(c1)    at=1108n
meas tran hi_vc     find v(vctrl) at=1108n
meas tran hi_vc_avg avg  v(vctrl) from=596n to=1108n
* vcal_mid: change at 1108 ns, release at 1140 ns
meas tran mid_c1_32 find v(c1)    at=1140n
meas tran mid_vc_32 find v(vctrl) at=1140n
meas tran mid_c1    find v(c1)    at=1300n
meas tran mid_vc    find v(vctrl) at=1300n
let step_mv = (hi_c1 - lo_c1) * 1e3
let lo_c1_error_mv = (lo_c1_32 - lo_c1) * 1e3
let lo_vctrl_error_mv = (lo_vc_32 - lo_vc) * 1e3
let lo_window_error_mv = (lo_vc_avg - lo_vc) * 1e3
let hi_c1_error_mv = (hi_c1_32 - hi_c1) * 1e3
let hi_vctrl_error_mv = (hi_vc_32 - hi_vc) * 1e3
let hi_window_error_mv = (hi_vc_avg - hi_vc) * 1e3
let mid_c1_error_mv = (mid_c1_32 - mid_c1) * 1e3
let mid_vctrl_error_mv = (mid_vc_32 - mid_vc) * 1e3
let kvco_error_pct = (hi_window_error_mv - lo_window_error_mv) / step_mv * 100
echo "step_mv = $&step_mv"
echo "lo_c1_error_mv = $&lo_c1_error_mv"
echo "lo_vctrl_error_mv = $&lo_vctrl_error_mv"
echo "lo_window_error_mv = $&lo_window_error_mv"
echo "hi_c1_error_mv = $&hi_c1_error_mv"
echo "hi_vctrl_error_mv = $&hi_vctrl_error_mv"
echo "hi_window_error_mv = $&hi_window_error_mv"
echo "mid_c1_error_mv = $&mid_c1_error_mv"
echo "mid_vctrl_error_mv = $&mid_vctrl_error_mv"
echo "kvco_error_pct = $&kvco_error_pct"
quit 0
.endc

.end
