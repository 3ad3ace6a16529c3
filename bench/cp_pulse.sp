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
xbias  vdd ibias vcal_lo vcal_mid vcal_hi vdd 0 cpbias
xpump  up upb dn dnb trim4 trim3 trim2 trim1 trim0 0 0 iref
+      vcal_lo vcal_mid vcal_hi pout c1 vdd 0 cp cwire=0.30f
xloop  lin c1 vctrl 0 lpf
.ends

* Code 8 (01000) and code 17 (10001)
x8     rs fs 0     vdd 0 0 0     pout8  lin8  ibias8  iref8  vdd channel
x17    rs fs vdd   0   0 0 vdd   pout17 lin17 ibias17 iref17 vdd channel

* Current probes into the filter and into the reference diode
vin8   pout8   lin8   0
vin17  pout17  lin17  0
vir8   ibias8  iref8  0
vir17  ibias17 iref17 0

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* The filter starts at the lock preset. The detector's dynamic nodes are given
* their reset state, because it has no DC solution with both inputs low, and
* the operating point of tran then starts the pump and its bias settled.
.nodeset v(x8.iref)=0.3 v(x8.xbias.ag)=0.45 v(x17.iref)=0.3 v(x17.xbias.ag)=0.45
.ic v(lin8)=0.288  v(x8.c1)=0.288  v(x8.vctrl)=0.288
+   v(lin17)=0.288 v(x17.c1)=0.288 v(x17.vctrl)=0.288
+   v(x8.xpfd.up_x)={vdd}  v(x8.xpfd.dn_x)={vdd}
+   v(x8.xpfd.up_y)=0      v(x8.xpfd.dn_y)=0
+   v(x17.xpfd.up_x)={vdd} v(x17.xpfd.dn_x)={vdd}
+   v(x17.xpfd.up_y)=0     v(x17.xpfd.dn_y)=0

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
meas tran q8 integ i(vin8) from=$&tbegin to=$&tend
meas tran q17 integ i(vin17) from=$&tbegin to=$&tend
meas tran q8a integ i(vin8) from=$&tbegin to=$&tmid
meas tran q8b integ i(vin8) from=$&tmid to=$&tend
meas tran ir8 avg i(vir8) from=$&tbegin to=$&tend
meas tran ir17 avg i(vir17) from=$&tbegin to=$&tend
meas tran c1a find v(x8.c1) at=$&tbegin
meas tran c1b find v(x8.c1) at=$&tend

* The sink array is 16 + code units against 8 in the reference diode.
let icp8 = ir8 * (16 + 8) / 8
let icp17 = ir17 * (16 + 17) / 8
let spe8 = q8 / $cycles / icp8 * 1e12
let spe17 = q17 / $cycles / icp17 * 1e12
let spe8a = q8a / ($cycles / 2) / icp8 * 1e12
let spe8b = q8b / ($cycles / 2) / icp8 * 1e12

* Idle node against the pump node over the last cycle
let gap8 = abs(v(x8.xpump.idle) - v(pout8))
let gap17 = abs(v(x17.xpump.idle) - v(pout17))
let tcycle = tend - tref
meas tran idle8 max gap8 from=$&tcycle to=$&tend
meas tran idle17 max gap17 from=$&tcycle to=$&tend

* Figures
let spe_equiv_ps = spe8
let spe_equiv17_ps = spe17
let idle_offset_mv = 1e3 * max(idle8, idle17)
let icp8_ua = icp8 * 1e6
let icp17_ua = icp17 * 1e6
let c1_drift_mv = 1e3 * (c1b - c1a)
echo "spe_equiv_ps = $&spe_equiv_ps"
echo "spe_equiv17_ps = $&spe_equiv17_ps"
echo "idle_offset_mv = $&idle_offset_mv"
echo "icp8_ua = $&icp8_ua"
echo "icp17_ua = $&icp17_ua"
echo "spe_first_half_ps = $&spe8a"
echo "spe_second_half_ps = $&spe8b"
echo "c1_drift_mv = $&c1_drift_mv"
quit 0
.endc

.end
