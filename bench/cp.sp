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

* Trim code 21 (10101): 33 units of 1.5 uA on the 12-unit base; force 00
vtrim4 trim4  0  {vdd}
vtrim3 trim3  0  0
vtrim2 trim2  0  {vdd}
vtrim1 trim1  0  0
vtrim0 trim0  0  {vdd}
vfrc1  force1 0  0
vfrc0  force0 0  0

* Pump, bias and filter
xbias  vdd iref vcal_lo vcal_mid vcal_hi vdd 0 cpbias
xpump  up upb dn dnb trim4 trim3 trim2 trim1 trim0 force1 force0 iref
+      vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
xloop  out c1 vctrl 0 lpf

* The capacitors of the filter are open at DC, so the source sets the pump node.
vout   out    0  0.325

* Bias guesses and a 1 TOhm shunt on every node let the operating point
* converge for every mismatch seed.
.nodeset v(iref)=0.3 v(xbias.ag)=0.45
.option method=trap rshunt=1e12

.control
* UP on, DN off: the sink current (point 25 is 0.325 V)
dc vout 0.2 0.45 0.005
if length(v(out)) < 51
  echo "Error: up sweep stopped at $&v(out)[length(v(out))-1] V"
  quit 1
end
let iup = -i(vout)
let iddup = -i(vdd)
let iup_ua = iup[25] * 1e6
let supply_ua = iddup[25] * 1e6
let vsupply = v(vdd)[0]

* DN on, UP off: the source current
alter vup  dc=0
alter vupb dc=$&vsupply
alter vdn  dc=$&vsupply
alter vdnb dc=0
dc vout 0.2 0.45 0.005
if length(v(out)) < 51
  echo "Error: down sweep stopped at $&v(out)[length(v(out))-1] V"
  quit 1
end
let idn = i(vout)
let idn_ua = idn[25] * 1e6

* Worst mismatch over the range
let mismatch = 100 * abs(dc1.iup - idn) / (0.5 * (dc1.iup + idn))
let worst = vecmax(mismatch)
echo "mismatch_pct = $&worst"
echo "iup_ua = $&dc1.iup_ua"
echo "idn_ua = $&idn_ua"
echo "supply_ua = $&dc1.supply_ua"
.endc

.end
