* mazclk quarter-rate output bench
* ----------------------------------------------------------------------------
* qdiv.sp  quadrature error and duty of the four quarter-rate phases
* ----------------------------------------------------------------------------

.option method=trap
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vsense   vdd    vddq   0
vbench   vbench 0      {vdd}
vtune    vctrl  0      0.325
vband3   band3  0      0
vband2   band2  0      0
vband1   band1  0      0
vband0   band0  0      0
ven      en     0      pwl(0 0 1 0)

* ----------------------------------------------------------------------------
* Oscillator, output buffer and quarter-rate output
* ----------------------------------------------------------------------------
xvco     vctrl band3 band2 band1 band0 o1 o2 o3 vdd vdd 0 vco
xbuf     o1 clk vdd 0 outbuf
xqclk    clk ck ckb vddq 0 qclk
xqdiv    ck ckb en q0 q90 q180 q270 vddq 0 qdiv

* half-rate serializer load
xserial  0 vbench clk serial INVx8_ASAP7_75t_R
cserial  clk 0 8f

* 4:1 serializer clock inputs
xload0   0 vbench q0   load0 INVx4_ASAP7_75t_R
xload90  0 vbench q90  load90 INVx4_ASAP7_75t_R
xload180 0 vbench q180 load180 INVx4_ASAP7_75t_R
xload270 0 vbench q270 load270 INVx4_ASAP7_75t_R
cload0   q0   0 4f
cload90  q90  0 4f
cload180 q180 0 4f
cload270 q270 0 4f

* prescaler input stage
Npre_p   pre o2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
Npre_n   pre o2 0   0   nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
cpre     pre 0 0.15f

* Off band plates start at their running level (0.42 vdd above 0.95 of their
* ring node), so the ring settles in about a nanosecond, and the buffer's
* coupled node starts near its trip point. The latches start in their reset
* state.
.ic v(o1)=0 v(o2)={vdd} v(o3)=0
+ v(xvco.o1_c0)={0.42*vdd} v(xvco.o1_c1)={0.42*vdd} v(xvco.o1_c2)={0.42*vdd} v(xvco.o1_c3)={0.42*vdd}
+ v(xvco.o2_c0)={1.37*vdd} v(xvco.o2_c1)={1.37*vdd} v(xvco.o2_c2)={1.37*vdd} v(xvco.o2_c3)={1.37*vdd}
+ v(xvco.o3_c0)={0.42*vdd} v(xvco.o3_c1)={0.42*vdd} v(xvco.o3_c2)={0.42*vdd} v(xvco.o3_c3)={0.42*vdd}
+ v(xbuf.a)={vdd/2} v(xbuf.x1)={vdd/2}
+ v(xqdiv.qm)=0 v(xqdiv.qmb)={vdd} v(xqdiv.qs)=0 v(xqdiv.qsb)={vdd}

.control
let half = supply / 2

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* A run that already knows its band and vctrl (the mismatch bench) sets the
* preset and a single target.
let targets = vector(2)
let targets[0] = 7.0e9
let targets[1] = 8.0e9
let count = 2
let preset_code = -1
let preset_vctrl = 0

* ring reading: two windows of 8 periods after a 1.2 ns wait must agree
let settle = 1.2e-9
let periods = 8
let tolerance = 2e-4
let hit = 2e-3

* quarter-rate run: en rises at 1 ns, 20 output cycles are read from 2.5 ns.
* A 1 ps step reads the phase error within 0.01 ps of a 0.5 ps step at a
* little over half its CPU.
let enable_at = 1e-9
let read_from = 2.5e-9
let cycles = 20

* ----------------------------------------------------------------------------
* Vectors that outlive the transients
* ----------------------------------------------------------------------------
let index = 0
let target = 0
let code = 0
let bit = 0
let trial = 0
let level = 0
let vtrial = 0
let phase = 0
let stop = 0
let freq = 0
let first = 0
let middle = 0
let final = 0
let early = 0
let late = 0
let drift = 0
let last = 0
let found_freq = 0
let v_prev = 0
let f_prev = 0
let vnext = 0
let have_prev = 0
let steps = 0
let anchor = 0
let k = 0
let n = 0
let t0 = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let spacing = 0
let quarter = 0
let error = 0
let error_early = 0
let error_late = 0
let worst_error = 0
let worst_duty = 0
let rise = 0
let fall = 0
let own = 0
let high = 0
let duty = 0
let duty_worst_here = 0
let skew = 0
let skew_m = 0
let skew_s = 0
let ck_term = 0
let clk_term = 0
let power = 0
let held = 0
let lead = 0
let ghz = 0
let latch = 0
let rising = 0
let falling = 0
let codes = vector(2)
let known = 0
let codefreq = vector(16) * 0
let vctrls = vector(2)

* ============================================================================
* Band and vctrl of each target
* ============================================================================
* Band search at 0.325 V keeps the highest code whose ring runs at or above
* the target, then vctrl is moved up along the band (the ring slows as vctrl
* rises) by the secant until the ring is within 0.2% of the target. The
* search steps read the ring at a 2 ps step, 0.05% slower than the quarter-rate
* run's, which reads it again. Codes read for one target are not run again.
let index = 0
while index < count
  let target = targets[index]
  let code = 0
  let bit = 8
  let phase = 0
  let vtrial = 0.325
  let found_freq = 0
  let steps = 0
  if preset_code >= 0
    let code = preset_code
    let vtrial = preset_vctrl
    let phase = 2
  end
  while phase < 2
    let trial = code
    let known = 0
    if phase = 0
      let trial = code + bit
      if codefreq[trial] > 0
        let known = 1
        let freq = codefreq[trial]
      end
    end
    if known = 0
      let level = floor(trial / 8) * supply
      alter vband3 dc = $&level
      let level = (floor(trial / 4) - 2 * floor(trial / 8)) * supply
      alter vband2 dc = $&level
      let level = (floor(trial / 2) - 2 * floor(trial / 4)) * supply
      alter vband1 dc = $&level
      let level = (trial - 2 * floor(trial / 2)) * supply
      alter vband0 dc = $&level
      alter vtune dc = $&vtrial
      let stop = settle + (2 * periods + 2) / 3.0e9
      tran 1p $&stop 0 2p uic
      let last = time[length(time) - 1]
      if last < stop * 0.9999
        echo "Error: ring run stopped at $&last s of $&stop s (code $&trial, vctrl $&vtrial V)"
        quit 1
      end
      let first = -1
      let middle = -1
      let final = -1
      meas tran first when v(o1)=$&half rise=1 td=$&settle
      let n = periods + 1
      meas tran middle when v(o1)=$&half rise=$&n td=$&settle
      let n = 2 * periods + 1
      meas tran final when v(o1)=$&half rise=$&n td=$&settle
      if first <= 0 | middle <= first | final <= middle
        echo "Error: no oscillation at code $&trial, vctrl $&vtrial V"
        quit 1
      end
      let early = periods / (middle - first)
      let late = periods / (final - middle)
      let drift = abs(early / late - 1)
      if drift > tolerance
        echo "Error: ring not settled at code $&trial, vctrl $&vtrial V: windows differ by $&drift"
        quit 1
      end
      let freq = late
      destroy all
      echo "ring at code $&trial, vctrl $&vtrial V: $&freq Hz"
      if phase = 0
        let codefreq[trial] = freq
      end
      let steps = steps + 1
      if steps > 12
        echo "Error: no band and vctrl reach $&target Hz after 12 ring runs"
        quit 1
      end
    end

    * band search step
    if phase = 0
      if freq >= target
        let code = trial
        let found_freq = freq
      end
      let bit = floor(bit / 2)
      if bit < 1
        if found_freq = 0
          echo "Error: no band reaches $&target Hz at 0.325 V"
          quit 1
        end
        let phase = 1
        let freq = found_freq
        let vtrial = 0.325
        let have_prev = 0
      end
    end

    * vctrl step, from a guess of -5 GHz/V and then by the secant
    if phase = 1
      if abs(freq / target - 1) < hit
        let phase = 2
      else
        if have_prev = 0
          let vnext = vtrial + (freq - target) / 5.0e9
        else
          let vnext = vtrial - (freq - target) * (vtrial - v_prev) / (freq - f_prev)
        end
        let v_prev = vtrial
        let f_prev = freq
        let have_prev = 1
        let vtrial = vnext
        if vtrial < 0.05 | vtrial > 0.6
          echo "Error: vctrl $&vtrial V for $&target Hz lies outside the tuning range"
          quit 1
        end
      end
    end
  end
  let codes[index] = code
  let vctrls[index] = vtrial
  let index = index + 1
end

* ============================================================================
* Quarter-rate output at each target
* ============================================================================
let index = 0
while index < count
  let target = targets[index]
  let ghz = floor(target / 1e8 + 0.5) / 10
  set tag = "$&ghz"
  let code = codes[index]
  let vtrial = vctrls[index]
  let level = floor(code / 8) * supply
  alter vband3 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * supply
  alter vband2 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * supply
  alter vband1 dc = $&level
  let level = (code - 2 * floor(code / 2)) * supply
  alter vband0 dc = $&level
  alter vtune dc = $&vtrial
  let rise = enable_at + 20e-12
  alter @ven[pwl] = [ 0 0 $&enable_at 0 $&rise $&supply ]
  let stop = read_from + (2 * cycles + 4) / target
  tran 0.5p $&stop 0 1p uic
  let last = time[length(time) - 1]
  if last < stop * 0.9999
    echo "Error: quarter-rate run stopped at $&last s of $&stop s"
    quit 1
  end

  * ring in two windows of 10 output cycles
  let first = -1
  let middle = -1
  let final = -1
  meas tran first when v(o1)=$&half rise=1 td=$&read_from
  let n = cycles + 1
  meas tran middle when v(o1)=$&half rise=$&n td=$&read_from
  let n = 2 * cycles + 1
  meas tran final when v(o1)=$&half rise=$&n td=$&read_from
  if first <= 0 | middle <= first | final <= middle
    echo "Error: no oscillation in the quarter-rate run at $&ghz GHz"
    quit 1
  end
  let early = cycles / (middle - first)
  let late = cycles / (final - middle)
  let drift = abs(early / late - 1)
  if drift > tolerance
    echo "Error: ring not settled in the quarter-rate run at $&ghz GHz: windows differ by $&drift"
    quit 1
  end
  let freq = late

  * phase order and spacings over 20 output cycles
  let anchor = -1
  meas tran anchor when v(q0)=$&half rise=1 td=$&read_from
  if anchor <= 0
    echo "Error: q0 does not toggle at $&ghz GHz"
    quit 1
  end
  let anchor = anchor - 1e-12
  let n = cycles + 1
  let t4 = -1
  meas tran t4 when v(q0)=$&half rise=$&n td=$&anchor
  if t4 <= anchor
    echo "Error: q0 stopped before cycle $&n at $&ghz GHz"
    quit 1
  end
  let quarter = (t4 - anchor - 1e-12) / cycles / 4
  let error_early = 0
  let error_late = 0
  let lead = 0
  let k = 1
  while k <= cycles
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    meas tran t0 when v(q0)=$&half rise=$&k td=$&anchor
    meas tran t1 when v(q90)=$&half rise=$&k td=$&anchor
    meas tran t2 when v(q180)=$&half rise=$&k td=$&anchor
    meas tran t3 when v(q270)=$&half rise=$&k td=$&anchor
    let n = k + 1
    meas tran t4 when v(q0)=$&half rise=$&n td=$&anchor
    if t0 <= 0 | t1 <= t0 | t2 <= t1 | t3 <= t2 | t4 <= t3
      echo "Error: phase order is not q0, q90, q180, q270 in output cycle $&k at $&ghz GHz"
      quit 1
    end
    let spacing = vector(4)
    let spacing[0] = abs(t1 - t0 - quarter)
    let spacing[1] = abs(t2 - t1 - quarter)
    let spacing[2] = abs(t3 - t2 - quarter)
    let spacing[3] = abs(t4 - t3 - quarter)
    let error = vecmax(spacing)
    let lead = lead + (t1 - t0 - quarter) / cycles
    if k <= cycles / 2
      if error > error_early
        let error_early = error
      end
    else
      if error > error_late
        let error_late = error
      end
    end
    let k = k + 1
  end
  if abs(error_early - error_late) > 0.15e-12
    echo "Error: quadrature error not settled at $&ghz GHz: $&error_early s and $&error_late s in two halves"
    quit 1
  end
  let error = error_early
  if error_late > error
    let error = error_late
  end
  if error > worst_error
    let worst_error = error
  end

  * duty cycle of each phase over the same cycles
  let duty_worst_here = 0
  foreach out q0 q90 q180 q270
    let own = -1
    meas tran own when v($out)=$&half rise=1 td=$&anchor
    let own = own - 1e-12
    let high = 0
    let k = 1
    while k <= cycles
      let rise = -1
      let fall = -1
      meas tran rise when v($out)=$&half rise=$&k td=$&own
      meas tran fall when v($out)=$&half fall=$&k td=$&own
      if rise <= own | fall <= rise
        echo "Error: edge $&k of $out missing at $&ghz GHz"
        quit 1
      end
      let high = high + fall - rise
      let k = k + 1
    end
    let t4 = -1
    meas tran t4 when v($out)=$&half rise=$&n td=$&own
    let t0 = -1
    meas tran t0 when v($out)=$&half rise=1 td=$&own
    let duty = 100 * high / (t4 - t0)
    if abs(duty - 50) > duty_worst_here
      let duty_worst_here = abs(duty - 50)
    end
  end
  if duty_worst_here > worst_duty
    let worst_duty = duty_worst_here
  end

  * true/complement skew of each latch, the larger of its rising and falling
  * true edge, each the mean over the cycles
  let latch = 0
  while latch < 2
    if latch = 0
      set true_node = qm
      set complement_node = qmb
    else
      set true_node = qs
      set complement_node = qsb
    end
    let rising = 0
    let falling = 0
    let t2 = anchor - quarter
    let k = 1
    while k <= cycles
      let t0 = -1
      let t1 = -1
      meas tran t0 when v(xqdiv.$true_node)=$&half rise=$&k td=$&t2
      let t3 = t0 - quarter
      meas tran t1 when v(xqdiv.$complement_node)=$&half fall=1 td=$&t3
      if t0 <= t2 | t1 <= t3
        echo "Error: edge $&k of $true_node or $complement_node missing at $&ghz GHz"
        quit 1
      end
      let rising = rising + (t1 - t0) / cycles
      let t0 = -1
      let t1 = -1
      meas tran t0 when v(xqdiv.$true_node)=$&half fall=$&k td=$&t2
      let t3 = t0 - quarter
      meas tran t1 when v(xqdiv.$complement_node)=$&half rise=1 td=$&t3
      if t0 <= t2 | t1 <= t3
        echo "Error: edge $&k of $true_node or $complement_node missing at $&ghz GHz"
        quit 1
      end
      let falling = falling + (t1 - t0) / cycles
      let k = k + 1
    end
    let skew = rising
    if abs(falling) > abs(rising)
      let skew = falling
    end
    if latch = 0
      let skew_m = skew
    else
      let skew_s = skew
    end
    let latch = latch + 1
  end

  * qclk: ck rising to ckb rising less the high time of clk_out
  let first = -1
  meas tran first when v(clk)=$&half rise=1 td=$&read_from
  let first = first - 1e-12
  let ck_term = 0
  let clk_term = 0
  let n = 2 * cycles
  let k = 1
  while k <= n
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t0 when v(clk)=$&half rise=$&k td=$&first
    meas tran t1 when v(clk)=$&half fall=$&k td=$&first
    meas tran t2 when v(ck)=$&half rise=$&k td=$&first
    meas tran t3 when v(ckb)=$&half rise=$&k td=$&first
    if t0 <= first | t1 <= t0 | t2 <= t0 | t3 <= t2
      echo "Error: clock edge $&k missing or out of order at $&ghz GHz"
      quit 1
    end
    let ck_term = ck_term + (t3 - t2 - (t1 - t0)) / n
    let clk_term = clk_term + (t1 - t0) / n
    let k = k + 1
  end
  let clk_term = clk_term - 0.5 / freq

  * supply of qclk and qdiv, held and running
  let t0 = 0.5e-9
  meas tran held avg i(vsense) from=$&t0 to=$&enable_at
  let t1 = anchor + 4 * cycles * quarter
  meas tran power avg i(vsense) from=$&anchor to=$&t1

  let t0 = freq / 1e9
  echo "band_{$tag} = $&code"
  echo "vctrl_{$tag}_v = $&vtrial"
  echo "frequency_{$tag}_ghz = $&t0"
  let t0 = error * 1e12
  echo "phase_error_{$tag}_ps = $&t0"
  let t0 = lead * 1e12
  echo "spacing_{$tag}_ps = $&t0"
  echo "duty_error_{$tag}_pct = $&duty_worst_here"
  let t0 = skew_m * 1e12
  echo "skew_master_{$tag}_ps = $&t0"
  let t0 = skew_s * 1e12
  echo "skew_slave_{$tag}_ps = $&t0"
  let t0 = ck_term * 1e12
  echo "qclk_duty_{$tag}_ps = $&t0"
  let t0 = clk_term * 1e12
  echo "clk_duty_{$tag}_ps = $&t0"
  let t0 = power * supply * 1e3
  echo "power_{$tag}_mw = $&t0"
  let t0 = held * supply * 1e6
  echo "held_power_{$tag}_uw = $&t0"
  destroy all
  let index = index + 1
end

let t0 = worst_error * 1e12
echo "phase_error_ps = $&t0"
echo "duty_error_pct = $&worst_duty"
echo "phase_order_ok = 1"
.endc
.end
