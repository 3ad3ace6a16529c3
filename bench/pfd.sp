pfd bench: reset overlap and phase-error widths
* ----------------------------------------------------------------------------
* pfd.sp  detector reset width and phase-error bench
* ----------------------------------------------------------------------------

.option method=trap
.csparam half = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies and clock sources
* ----------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vref   rs    0  pulse(0 {vdd} 1n      20p 20p 1.98n 4n)
vfb0   fs0   0  pulse(0 {vdd} 1n      20p 20p 1.98n 4n)
vfb1   fs1   0  pulse(0 {vdd} 1.005n  20p 20p 1.98n 4n)
vfb2   fs2   0  pulse(0 {vdd} 1.02n   20p 20p 1.98n 4n)
vfb3   fs3   0  pulse(0 {vdd} 0.98n   20p 20p 1.98n 4n)

* ----------------------------------------------------------------------------
* Detectors: aligned, fb 5 ps late, fb 20 ps late, fb 20 ps early
* ----------------------------------------------------------------------------
.subckt detector rs fs up upb dn dnb vdd
xrb1   0 vdd rs   rsb  INVx2_ASAP7_75t_R
xrb2   0 vdd rsb  ref  INVx2_ASAP7_75t_R
xfb1   0 vdd fs   fsb  INVx2_ASAP7_75t_R
xfb2   0 vdd fsb  fb   INVx2_ASAP7_75t_R
xdut   ref fb up upb dn dnb vdd 0 pfd cwire=0.30f
* the pump's switch-driver inputs: charge over the supply of each input of
* the cp cell, stepped alone at tt with the pump biased at code 21, measured
* as 4.8 and 2.4 fF on the core scaled by four and taken here at 5/4 of that
* for the core scaled by five, whose switch drivers are 5/4 as wide
cup    up   0  6.0f
cupb   upb  0  6.0f
cdn    dn   0  3.0f
cdnb   dnb  0  3.0f
.ends

x0     rs fs0 up0 upb0 dn0 dnb0 vdd detector
x1     rs fs1 up1 upb1 dn1 dnb1 vdd detector
x2     rs fs2 up2 upb2 dn2 dnb2 vdd detector
x3     rs fs3 up3 upb3 dn3 dnb3 vdd detector

.tran 0.5p 7.5n uic

.control
set tstop = 7.5e-9
run
let tlast = time[length(time)-1]
if tlast < $tstop * 0.9999
  echo "Error: transient stopped at $&tlast of $tstop"
  quit 1
end

* Second reference edge, at 5 ns
let bad = 0
foreach k 0 1 2 3
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  let ubf = -1
  let dbf = -1
  meas tran upr when v(up$k)=$&half rise=1 from=4.5n
  meas tran upf when v(up$k)=$&half fall=1 from=4.5n
  meas tran dnr when v(dn$k)=$&half rise=1 from=4.5n
  meas tran dnf when v(dn$k)=$&half fall=1 from=4.5n
  meas tran ubf when v(upb$k)=$&half fall=1 from=4.5n
  meas tran dbf when v(dnb$k)=$&half fall=1 from=4.5n
  if upr < 0 or upf < 0 or dnr < 0 or dnf < 0 or ubf < 0 or dbf < 0
    let bad = 1
  end
  let width$k = ((upf - upr) - (dnf - dnr)) * 1e12
  let overlap$k = ((upf + dnf - abs(upf - dnf)) - (upr + dnr + abs(upr - dnr))) * 0.5e12
  let skewup$k = (ubf - upr) * 1e12
  let skewdn$k = (dbf - dnr) * 1e12
end
if bad = 1
  echo "Error: an output edge was not found"
  quit 1
end

* Figures
let reset_ps = overlap0
let diff_lag5_ps = width1
let diff_lag20_ps = width2
let diff_lead20_ps = width3
let up_skew_ps = skewup2
let dn_skew_ps = skewdn3

* Edge times from 20 to 80 percent of the supply, of the aligned detector's
* outputs into their loads after the second reference edge
let lo = 0.2 * v(vdd)[0]
let hi = 0.8 * v(vdd)[0]
meas tran ur20 when v(up0)=$&lo rise=1 from=4.5n
meas tran ur80 when v(up0)=$&hi rise=1 from=4.5n
meas tran dr20 when v(dn0)=$&lo rise=1 from=4.5n
meas tran dr80 when v(dn0)=$&hi rise=1 from=4.5n
meas tran ubf80 when v(upb0)=$&hi fall=1 from=4.5n
meas tran ubf20 when v(upb0)=$&lo fall=1 from=4.5n
meas tran dbf80 when v(dnb0)=$&hi fall=1 from=4.5n
meas tran dbf20 when v(dnb0)=$&lo fall=1 from=4.5n
let up_rise_ps = (ur80 - ur20) * 1e12
let dn_rise_ps = (dr80 - dr20) * 1e12
let upb_fall_ps = (ubf20 - ubf80) * 1e12
let dnb_fall_ps = (dbf20 - dbf80) * 1e12
echo "reset_ps = $&reset_ps"
echo "diff_lag5_ps = $&diff_lag5_ps"
echo "diff_lag20_ps = $&diff_lag20_ps"
echo "diff_lead20_ps = $&diff_lead20_ps"
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "up_rise_ps = $&up_rise_ps"
echo "dn_rise_ps = $&dn_rise_ps"
echo "upb_fall_ps = $&upb_fall_ps"
echo "dnb_fall_ps = $&dnb_fall_ps"
quit 0
.endc

.end
