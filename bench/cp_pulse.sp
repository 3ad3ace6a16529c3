mazclk charge pump net charge per reference cycle in lock
* ----------------------------------------------------------------------------
* cp_pulse.sp  pump static phase error with aligned inputs
* ----------------------------------------------------------------------------

.option method=trap rshunt=1e12
.csparam tref   = 4e-9
.csparam tfirst = 1e-9

* ----------------------------------------------------------------------------
* Supplies and clock sources
* ----------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vref   rs    0  pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vfb    fs    0  pulse(0 {vdd} 1n 20p 20p 1.98n 4n)

* ----------------------------------------------------------------------------
* Detector, pump, bias and filter
* ----------------------------------------------------------------------------
.subckt channel rs fs trim4 trim3 trim2 trim1 trim0 pout lin ibias iref vdd
xrb1   0 vdd rs   rsb  INVx2_ASAP7_75t_R
xrb2   0 vdd rsb  ref  INVx2_ASAP7_75t_R
xfb1   0 vdd fs   fsb  INVx2_ASAP7_75t_R
xfb2   0 vdd fsb  fb   INVx2_ASAP7_75t_R
xpfd   ref fb up upb dn dnb vdd 0 pfd cwire=0.30f
xbias  vdd ibias vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 cpbias
xpump  up upb dn dnb trim4 trim3 trim2 trim1 trim0 0 0 iref
+      vcal_lo vcal_mid vcal_hi pout c1 vdd 0 cp cwire=0.30f
xloop  lin c1 vctrl 0 lpf
.ends

* Code 12 (01100) and code 21 (10101): 24 and 33 units of the pump's 12-unit base
x12    rs fs 0     vdd vdd 0 0   pout12 lin12 ibias12 iref12 vdd channel
x21    rs fs vdd   0   vdd 0 vdd pout21 lin21 ibias21 iref21 vdd channel

* Current probes into the filter and into the reference diode
vin12  pout12  lin12  0
vin21  pout21  lin21  0
vir12  ibias12 iref12 0
vir21  ibias21 iref21 0

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* The filter starts at the lock preset. The detector's dynamic nodes are given
* their reset state, because it has no DC solution with both inputs low, and
* the operating point of tran then starts the pump and its bias settled.
.nodeset v(x12.iref)=0.3 v(x12.xbias.ag)=0.45 v(x21.iref)=0.3 v(x21.xbias.ag)=0.45
.ic v(lin12)=0.288 v(x12.c1)=0.288 v(x12.vctrl)=0.288
+   v(lin21)=0.288 v(x21.c1)=0.288 v(x21.vctrl)=0.288
+   v(x12.xpfd.up_x)={vdd}  v(x12.xpfd.dn_x)={vdd}
+   v(x12.xpfd.up_y)=0      v(x12.xpfd.dn_y)=0
+   v(x21.xpfd.up_x)={vdd} v(x21.xpfd.dn_x)={vdd}
+   v(x21.xpfd.up_y)=0     v(x21.xpfd.dn_y)=0

* A 2 ps ceiling on the step keeps the charge per cycle within 0.1 ps of a
* 1 ps run, while the quiet part of each cycle still takes long steps.
.tran 1p 45n 0 2p

.control
set tstop = 45e-9
set cycles = 8
run
let tlast = time[length(time)-1]
if tlast < $tstop * 0.9999
  echo "Error: transient stopped at $&tlast of $tstop"
  quit 1
end

* Whole cycles at the end, cut 2 ns after the reference edge
let tend = tfirst + 2e-9 + floor(($tstop - tfirst - 2e-9) / tref) * tref
let tbegin = tend - $cycles * tref
let tmid = tend - $cycles * tref / 2
meas tran q12 integ i(vin12) from=$&tbegin to=$&tend
meas tran q21 integ i(vin21) from=$&tbegin to=$&tend
meas tran q12a integ i(vin12) from=$&tbegin to=$&tmid
meas tran q12b integ i(vin12) from=$&tmid to=$&tend
meas tran ir12 avg i(vir12) from=$&tbegin to=$&tend
meas tran ir21 avg i(vir21) from=$&tbegin to=$&tend
meas tran c1a find v(x12.c1) at=$&tbegin
meas tran c1b find v(x12.c1) at=$&tend

* The sink array is 12 + code units against 8 in the reference diode.
let icp12 = ir12 * (12 + 12) / 8
let icp21 = ir21 * (12 + 21) / 8
let spe12 = q12 / $cycles / icp12 * 1e12
let spe21 = q21 / $cycles / icp21 * 1e12
let spe12a = q12a / ($cycles / 2) / icp12 * 1e12
let spe12b = q12b / ($cycles / 2) / icp12 * 1e12

* Idle node against the pump node over the last cycle
let gap12 = abs(v(x12.xpump.idle) - v(pout12))
let gap21 = abs(v(x21.xpump.idle) - v(pout21))
let tcycle = tend - tref
meas tran idle12 max gap12 from=$&tcycle to=$&tend
meas tran idle21 max gap21 from=$&tcycle to=$&tend

* Figures
let spe_equiv_ps = spe12
let spe_equiv21_ps = spe21
let idle_offset_mv = 1e3 * max(idle12, idle21)
let icp12_ua = icp12 * 1e6
let icp21_ua = icp21 * 1e6
let c1_drift_mv = 1e3 * (c1b - c1a)
echo "spe_equiv_ps = $&spe_equiv_ps"
echo "spe_equiv21_ps = $&spe_equiv21_ps"
echo "idle_offset_mv = $&idle_offset_mv"
echo "icp12_ua = $&icp12_ua"
echo "icp21_ua = $&icp21_ua"
echo "spe_first_half_ps = $&spe12a"
echo "spe_second_half_ps = $&spe12b"
echo "c1_drift_mv = $&c1_drift_mv"
quit 0
.endc

.end
