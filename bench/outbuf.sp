* mazclk outbuf duty-cycle bench
* ----------------------------------------------------------------------------
* outbuf.sp  output buffer duty cycle at the serializer load
* ----------------------------------------------------------------------------

.option method=trap

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vsense   vdd    vddbuf 0
vtune    tune   0      0.325
rtune    tune   vctrl  {100*rscale}
vband3   band3  0      0
vband2   band2  0      0
vband1   band1  0      0
vband0   band0  0      0

* ----------------------------------------------------------------------------
* Oscillator, buffer and loads
* ----------------------------------------------------------------------------
xvco     vctrl band3 band2 band1 band0 o1 o2 o3 vdd vdd 0 vco
xbuf     o1 clk vddbuf 0 outbuf

* serializer load
xserial  0 vdd clk serial INVx8_ASAP7_75t_R
cserial  clk 0 8f

* quarter-rate output, held, since its clocks load clk in both modes
xqclk    clk ck ckb vdd 0 qclk
xqdiv    ck ckb 0 q0 q90 q180 q270 vdd 0 qdiv
xload0   0 vdd q0   load0   INVx4_ASAP7_75t_R
xload90  0 vdd q90  load90  INVx4_ASAP7_75t_R
xload180 0 vdd q180 load180 INVx4_ASAP7_75t_R
xload270 0 vdd q270 load270 INVx4_ASAP7_75t_R
cload0   q0   0 4f
cload90  q90  0 4f
cload180 q180 0 4f
cload270 q270 0 4f

* prescaler input stage
Npre_p   pre o2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
Npre_n   pre o2 0   0   nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
cpre     pre 0 0.15f

* Off band plates start at their running level (0.42 vdd above 0.95 of their
* ring node) and the buffer's slicer node at its running charge (0.075 to 0.11 V
* above o1 in the calibration's ring runs at every corner), so that the ring
* has settled 2 ns after the start and the buffer 3 ns after it.
.ic v(o1)=0 v(o2)={vdd} v(o3)=0
+ v(xvco.o1_c0)={0.42*vdd} v(xvco.o1_c1)={0.42*vdd} v(xvco.o1_c2)={0.42*vdd} v(xvco.o1_c3)={0.42*vdd}
+ v(xvco.o2_c0)={1.37*vdd} v(xvco.o2_c1)={1.37*vdd} v(xvco.o2_c2)={1.37*vdd} v(xvco.o2_c3)={1.37*vdd}
+ v(xvco.o3_c0)={0.42*vdd} v(xvco.o3_c1)={0.42*vdd} v(xvco.o3_c2)={0.42*vdd} v(xvco.o3_c3)={0.42*vdd}
+ v(xbuf.a)={0.12*vdd} v(xbuf.x1)={vdd/2}

.control
op
setplot const
let supply = op1.v(vdd)
destroy all
let half = supply / 2
let target = 7.5

* ----------------------------------------------------------------------------
* Reading windows
* ----------------------------------------------------------------------------
* Each search run waits 2 ns after its uic start and is read in two windows
* of 8 periods that must agree. The duty-cycle run waits 3 ns.
let settle = 2e-9
let duty_wait = 3e-9
let periods = 8
let tolerance = 2e-4
let bound = 1 / 3.5e9
let codefreq = vector(16) * 0

* ----------------------------------------------------------------------------
* Band search
* ----------------------------------------------------------------------------
let code = 0
let bit = 8
while bit >= 1
  let trial = code + bit
  let level = floor(trial / 8) * supply
  alter vband3 dc = $&level
  let level = (floor(trial / 4) - 2 * floor(trial / 8)) * supply
  alter vband2 dc = $&level
  let level = (floor(trial / 2) - 2 * floor(trial / 4)) * supply
  alter vband1 dc = $&level
  let level = (trial - 2 * floor(trial / 2)) * supply
  alter vband0 dc = $&level
  let stop = settle + (2 * periods + 2) * bound
  tran 0.5p $&stop 0 1p uic
  let last = time[length(time) - 1]
  if last < stop * 0.999
    echo "Error: transient stopped at $&last s of $&stop s (code $&trial)"
    quit 1
  end
  let first = -1
  let middle = -1
  let final = -1
  meas tran first when v(o1)=$&half rise=1 td=$&settle
  let count = periods + 1
  meas tran middle when v(o1)=$&half rise=$&count td=$&settle
  let count = 2 * periods + 1
  meas tran final when v(o1)=$&half rise=$&count td=$&settle
  if first <= 0 | middle <= first | final <= middle
    echo "Error: no oscillation at code $&trial"
    quit 1
  end
  let early = periods / (middle - first)
  let late = periods / (final - middle)
  let drift = abs(early / late - 1)
  if drift > tolerance
    echo "Error: code $&trial not settled, windows differ by $&drift (limit $&tolerance)"
    quit 1
  end
  let trialfreq = late / 1e9
  let codefreq[trial] = trialfreq
  echo "code $&trial: $&trialfreq GHz at 0.325 V"
  if trialfreq >= target
    let code = trial
  end
  destroy all
  let bit = floor(bit / 2)
end

* ----------------------------------------------------------------------------
* Duty cycle at the serializer input
* ----------------------------------------------------------------------------
let level = floor(code / 8) * supply
alter vband3 dc = $&level
let level = (floor(code / 4) - 2 * floor(code / 8)) * supply
alter vband2 dc = $&level
let level = (floor(code / 2) - 2 * floor(code / 4)) * supply
alter vband1 dc = $&level
let level = (code - 2 * floor(code / 2)) * supply
alter vband0 dc = $&level
let cycle = 1 / 5e9
if codefreq[code] > 0
  let cycle = 1.1e-9 / codefreq[code]
end
let stop = duty_wait + 26 * cycle
tran 0.25p $&stop 0 0.5p uic
let last = time[length(time) - 1]
if last < stop * 0.999
  echo "Error: transient stopped at $&last s of $&stop s (code $&code)"
  quit 1
end

* ring frequency in two windows of 12 periods
let first = -1
let middle = -1
let final = -1
meas tran first when v(o1)=$&half rise=1 td=$&duty_wait
meas tran middle when v(o1)=$&half rise=13 td=$&duty_wait
meas tran final when v(o1)=$&half rise=25 td=$&duty_wait
if first <= 0 | middle <= first | final <= middle
  echo "Error: no oscillation at code $&code"
  quit 1
end
let early = 12 / (middle - first)
let late = 12 / (final - middle)
let drift = abs(early / late - 1)
if drift > tolerance
  echo "Error: code $&code not settled, windows differ by $&drift (limit $&tolerance)"
  quit 1
end

* 12 cycles at the serializer input after the settling time
let first = -1
meas tran first when v(clk)=$&half rise=1 td=$&duty_wait
if first <= 0
  echo "Error: no edge at the serializer input"
  quit 1
end
let anchor = first - 2e-12
let high = 0
let n = 1
while n <= 12
  let rising = -1
  let falling = -1
  meas tran rising when v(clk)=$&half rise=$&n td=$&anchor
  meas tran falling when v(clk)=$&half fall=$&n td=$&anchor
  if rising <= 0 | falling <= rising
    echo "Error: edge $&n missing at the serializer input"
    quit 1
  end
  let high = high + falling - rising
  let n = n + 1
end
let closing = -1
meas tran closing when v(clk)=$&half rise=13 td=$&anchor
if closing <= first
  echo "Error: cycle 13 missing at the serializer input"
  quit 1
end
meas tran current avg i(vsense) from=$&first to=$&closing
let duty = 100 * high / (closing - first)
let frequency = late / 1e9
let power = current * supply * 1e3
echo "band_code = $&code"
echo "frequency_ghz = $&frequency"
echo "buffer_power_mw = $&power"
echo "duty_pct = $&duty"
.endc
.end
