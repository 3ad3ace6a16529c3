* mazclk charge pump current match bench
* ----------------------------------------------------------------------------
* cp.sp  pump up and down currents over the control range
* ----------------------------------------------------------------------------

* Supplies and static controls
vdd    vdd    0  {vdd}
vup    up     0  {vdd}
vupb   upb    0  0
vdn    dn     0  0
vdnb   dnb    0  {vdd}

* Trim code 21 (10101): 33 units on the 12-unit base; force 00
vtrim4 trim4  0  {vdd}
vtrim3 trim3  0  0
vtrim2 trim2  0  {vdd}
vtrim1 trim1  0  0
vtrim0 trim0  0  {vdd}
vfrc1  force1 0  0
vfrc0  force0 0  0

* Pump, bias and filter
xbias  vdd iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 cpbias
xpump  up upb dn dnb trim4 trim3 trim2 trim1 trim0 force1 force0 iref
+      vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
xloop  out c1 vctrl 0 lpf

* The capacitors of the filter are open at DC, so the source sets the pump node.
vout   out    0  0.325

* Bias guesses and a 1 TOhm shunt on every node let the operating point
* converge for every mismatch seed. The enable inverter, the ladder's top and
* the taps are guessed too, since without them the DN sweep of seed 27 finds
* no operating point.
.nodeset v(iref)=0.3 v(xbias.ag)=0.45 v(xbias.enb)=0 v(xbias.ltop)={vdd}
+ v(tap_hi)={vdd*69/140} v(tap_lo)={vdd*61/140}
.option method=trap rshunt=1e12

.control
* UP on, DN off: the sink current. The sweep runs past the row's window of
* 0.20 to 0.45 V (points 10 to 60, 0.325 V is point 35), because a channel
* write can lock the loop below 0.20 V.
dc vout 0.15 0.50 0.005
if length(v(out)) < 71
  echo "Error: up sweep stopped at $&v(out)[length(v(out))-1] V"
  quit 1
end
let iup = -i(vout)
let iddup = -i(vdd)
let iup_ua = iup[35] * 1e6
let supply_ua = iddup[35] * 1e6
let vsupply = v(vdd)[0]

* DN on, UP off: the source current
alter vup  dc=0
alter vupb dc=$&vsupply
alter vdn  dc=$&vsupply
alter vdnb dc=0
dc vout 0.15 0.50 0.005
if length(v(out)) < 71
  echo "Error: down sweep stopped at $&v(out)[length(v(out))-1] V"
  quit 1
end
let idn = i(vout)
let idn_ua = idn[35] * 1e6

* Worst mismatch over the row's window and over the whole sweep
let mismatch = 100 * abs(dc1.iup - idn) / (0.5 * (dc1.iup + idn))
let window = mismatch[10,60]
let worst = vecmax(window)
let wide = vecmax(mismatch)
let at_015 = mismatch[0]
let at_017 = mismatch[4]
let at_019 = mismatch[8]
let at_050 = mismatch[70]
echo "mismatch_pct = $&worst"
echo "mismatch_wide_pct = $&wide"
echo "mismatch_015_pct = $&at_015"
echo "mismatch_017_pct = $&at_017"
echo "mismatch_019_pct = $&at_019"
echo "mismatch_050_pct = $&at_050"
echo "iup_ua = $&dc1.iup_ua"
echo "idn_ua = $&idn_ua"
echo "supply_ua = $&dc1.supply_ua"
.endc

.end
