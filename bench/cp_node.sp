* mazclk pump output capacitance with each switch on
* ----------------------------------------------------------------------------
* cp_node.sp  capacitance seen at the pump output, idle, sinking, sourcing
* ----------------------------------------------------------------------------

* Supplies and static controls
vdd    vdd    0  {vdd}
vup    up     0  0
vupb   upb    0  {vdd}
vdn    dn     0  0
vdnb   dnb    0  {vdd}

* Trim code 7 (00111), the loop bench's code at tt; force 00
vtrim4 trim4  0  0
vtrim3 trim3  0  0
vtrim2 trim2  0  {vdd}
vtrim1 trim1  0  {vdd}
vtrim0 trim0  0  {vdd}
vfrc1  force1 0  0
vfrc0  force0 0  0

* Pump and bias, output driven alone
xbias  vdd iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 cpbias
xpump  up upb dn dnb trim4 trim3 trim2 trim1 trim0 force1 force0 iref
+      vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
cc1    c1     0  73p
vout   out    0  dc 0.305 ac 1

.nodeset v(iref)=0.3 v(xbias.ag)=0.45
.option rshunt=1e12

* The output's capacitance at 1 GHz, where the pump's own slow loops (the
* idle buffer, the replica amplifiers) no longer act. With a switch on, the
* current source's drain node and its arrays hang on the output.
.control
op
setplot const
let vsupply = op1.v(vdd)
ac lin 1 1e9 1e9
alter vup  dc=$&const.vsupply
alter vupb dc=0
ac lin 1 1e9 1e9
alter vup  dc=0
alter vupb dc=$&const.vsupply
alter vdn  dc=$&const.vsupply
alter vdnb dc=0
ac lin 1 1e9 1e9

* held by the switch, the drain node adds to the output
let scale = 1e15 / (2 * 3.141592653589793 * 1e9)
let c_idle_ff = -imag(ac1.vout#branch) * scale
let c_sink_node_ff = -imag(ac2.vout#branch) * scale - c_idle_ff
let c_source_node_ff = -imag(ac3.vout#branch) * scale - c_idle_ff
echo "c_idle_ff = $&c_idle_ff"
echo "c_sink_node_ff = $&c_sink_node_ff"
echo "c_source_node_ff = $&c_source_node_ff"
.endc
.end
