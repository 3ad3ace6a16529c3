* mazclk vco band and fine-range bench
* ----------------------------------------------------------------------------
* vco.sp  oscillator band and fine-range bench
* ----------------------------------------------------------------------------

.option method=trap

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
vsupply  vdd    0      pwl(0 {vdd} 1 {vdd})
vsense   vdd    vddvco 0
vtune    tune   0      pwl(0 0.20 1n 0.20)
rtune    tune   vctrl  {100*rscale}
vband3   band3  0      0
vband2   band2  0      0
vband1   band1  0      0
vband0   band0  0      0

* row index for wrdata, whose vectors need a scale
vindex   index  0      0
rindex   index  0      {1k*rscale}

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xvco     vctrl band3 band2 band1 band0 o1 o2 o3 vddvco vddvco 0 vco

* serializer load
xbuf     o1 clk vdd 0 outbuf
xserial  0 vdd clk serial INVx8_ASAP7_75t_R
cserial  clk 0 8f

* prescaler input stage
Npre_p   pre o2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
Npre_n   pre o2 0   0   nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
cpre     pre 0 0.15f

.ic v(o1)=0 v(o2)=0.6 v(o3)=0

.control
op
setplot const
let supply = op1.v(vdd)
destroy all
let half = supply / 2
let tunes = vector(3)
let tunes[0] = 0.20
let tunes[1] = 0.325
let tunes[2] = 0.45
let freq = vector(48) * 0
let idd = vector(48) * 0
let code = vector(48) * 0
let vtuning = vector(48) * 0

* ----------------------------------------------------------------------------
* Reading windows
* ----------------------------------------------------------------------------
* Each band starts from uic with its off plates at 0 V, which reach their bias
* in about 2 ns at ff and 6 ns at ss. A band is first read 3 ns after the start
* and 1.5 ns after each vctrl step, and a band whose windows disagree is run
* again with both waits doubled, at most twice. The next band starts from the
* waits that passed.
let wait = vector(4)
let wait[0] = 3e-9
let wait[1] = 1.5e-9
let window = 0.6e-9
let tolerance = 2e-4
let edge = 100e-12
let worst = vector(2) * 0
let driven = vector(2) * 0

* period bound for code 0, then from the band above with room for the step
let bound = vector(3)
let bound[0] = 1 / 5e9
let bound[1] = 1 / 5e9
let bound[2] = 1 / 5e9

* ----------------------------------------------------------------------------
* Time step
* ----------------------------------------------------------------------------
* Every band is stepped at 80 steps in its shortest period or 1 ps, whichever
* is longer. The shortest period is at least the bound over 1.3, and code 0,
* whose bound is loose, keeps 1 ps. Fewer steps lower the frequencies of the
* slow bands against code 0 and move the overlap (50 steps moved it 0.8%).
* A transient that stops short is run again at half the step, at most twice.
let density = 80
let finest = 1e-12
let refine = 2
let stepping = vector(2)

* ----------------------------------------------------------------------------
* Band and tuning sweep, one run a band with vctrl stepped
* ----------------------------------------------------------------------------
let k = 0
while k < 16
  let b3 = floor(k / 8)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b0 = k - 2 * floor(k / 2)
  let level = b3 * supply
  alter vband3 dc = $&level
  let level = b2 * supply
  alter vband2 dc = $&level
  let level = b1 * supply
  alter vband1 dc = $&level
  let level = b0 * supply
  alter vband0 dc = $&level

  * windows of about 0.6 ns and at least 4 periods each
  let reads = ceil(window / bound)
  let j = 0
  while j < 3
    if reads[j] < 4
      let reads[j] = 4
    end
    let j = j + 1
  end

  let wait[2] = 0
  let wait[3] = 0
  let stepping[0] = finest
  if k > 0
    if bound[0] / (1.3 * density) > finest
      let stepping[0] = bound[0] / (1.3 * density)
    end
  end
  let stepping[1] = 0
  while wait[2] = 0
    let opening = vector(3)
    let closing = vector(3)
    let opening[0] = wait[0]
    let closing[0] = opening[0] + (2 * reads[0] + 2) * bound[0]
    let opening[1] = closing[0] + edge + wait[1]
    let closing[1] = opening[1] + (2 * reads[1] + 2) * bound[1]
    let opening[2] = closing[1] + edge + wait[1]
    let closing[2] = opening[2] + (2 * reads[2] + 2) * bound[2]
    let step1 = closing[0]
    let step1e = closing[0] + edge
    let step2 = closing[1]
    let step2e = closing[1] + edge
    let stop = closing[2]
    alter @vtune[pwl] = [ 0 0.20 $&step1 0.20 $&step1e 0.325 $&step2 0.325 $&step2e 0.45 ]

    * ngspice can abort an ASAP7 transient and still go on, so every run is
    * checked against its stop time, and a run that makes no plot leaves last
    * at 0. A continue inside an if resumes the outermost while in this
    * ngspice, so the retry is an if and else.
    let maxstep = stepping[0]
    let last = 0
    tran 0.5p $&stop 0 $&maxstep uic
    let last = time[length(time) - 1]
    if last < stop * 0.999
      if stepping[1] >= refine
        echo "Error: code $&k transient stopped at $&last s of $&stop s, also with a $&maxstep s step"
        quit 1
      end
      let stepping[0] = stepping[0] / 2
      let stepping[1] = stepping[1] + 1
      let maxstep = stepping[0]
      echo "code $&k: transient stopped at $&last s, run again with a $&maxstep s step"
    else
      let wait[2] = 1
      let j = 0
      while j < 3
        let row = 3 * k + j
        let level = tunes[j]
        let opens = opening[j]
        let periods = reads[j]
        let first = -1
        let middle = -1
        let final = -1
        meas tran first when v(o1)=$&half rise=1 td=$&opens
        let count = periods + 1
        meas tran middle when v(o1)=$&half rise=$&count td=$&opens
        let count = 2 * periods + 1
        meas tran final when v(o1)=$&half rise=$&count td=$&opens
        if first <= 0 | middle <= first | final <= middle
          echo "Error: no oscillation at code $&k, vctrl $&level V"
          quit 1
        end
        if final > closing[j]
          echo "Error: the windows at code $&k, vctrl $&level V end after the vctrl step"
          quit 1
        end
        let early = periods / (middle - first)
        let late = periods / (final - middle)
        let drift = abs(early / late - 1)
        if drift > tolerance
          if wait[3] >= 2
            echo "Error: code $&k, vctrl $&level V not settled, windows differ by $&drift (limit $&tolerance)"
            quit 1
          end
          echo "code $&k, vctrl $&level V: windows differ by $&drift, run again with longer waits"
          let wait[0] = 2 * wait[0]
          let wait[1] = 2 * wait[1]
          let wait[3] = wait[3] + 1
          let wait[2] = 0
          break
        end
        if drift > worst[0]
          let worst[0] = drift
        end
        meas tran current avg i(vsense) from=$&middle to=$&final
        let freq[row] = late / 1e9
        let idd[row] = current * 1e3
        let code[row] = k
        let vtuning[row] = level
        let j = j + 1
      end

      * band drivers from uic at code 15, each second stage lifting its
      * switch gates from 0 V
      if wait[2] = 1 & k = 15
        let level = 0.9 * supply
        let lifted = vector(4) * 0 - 1
        let rise0 = -1
        let rise1 = -1
        let rise2 = -1
        let rise3 = -1
        meas tran rise0 when v(xvco.band0_gate)=$&level rise=1
        meas tran rise1 when v(xvco.band1_gate)=$&level rise=1
        meas tran rise2 when v(xvco.band2_gate)=$&level rise=1
        meas tran rise3 when v(xvco.band3_gate)=$&level rise=1
        let lifted[0] = rise0
        let lifted[1] = rise1
        let lifted[2] = rise2
        let lifted[3] = rise3
        if vecmin(lifted) <= 0
          echo "Error: a band switch gate did not reach 90% of the supply at code 15"
          quit 1
        end
        let driven[0] = vecmax(lifted)
      end
    end
    destroy all
  end

  let j = 0
  while j < 3
    let bound[j] = 1.3e-9 / freq[3 * k + j]
    let j = j + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let high = freq[0]
let low = freq[47]
let fine = 100
let overlap = 10
let k = 0
while k < 16
  let width = freq[3 * k] - freq[3 * k + 2]
  let range = 100 * width / freq[3 * k + 1]
  if range < fine
    let fine = range
  end
  let kvco = -width / 0.25
  let fmax = freq[3 * k]
  let fmid = freq[3 * k + 1]
  let fmin = freq[3 * k + 2]
  let imid = idd[3 * k + 1]
  echo "band $&k: $&fmax $&fmid $&fmin GHz at 0.20 0.325 0.45 V, kvco $&kvco GHz/V, idd $&imid mA"
  if k < 15
    let next = freq[3 * k + 3] - freq[3 * k + 2]
    let narrow = freq[3 * k + 3] - freq[3 * k + 5]
    if width < narrow
      let narrow = width
    end
    let share = next / narrow
    if share < overlap
      let overlap = share
    end
  end
  let k = k + 1
end
let worst = worst[0] * 100
let settle = wait[0] * 1e9
echo "windows agree within $&worst % at every point, last waits $&settle ns after the start"
let driven = driven[0] * 1e12
echo "band drivers lift every switch gate to 90% of the supply $&driven ps after the start at code 15"

* band search for 7.5 GHz at vcal_mid, as the controller makes it
let target = 7.5
let pick = 0
let bit = 8
while bit >= 1
  if freq[3 * (pick + bit) + 1] >= target
    let pick = pick + bit
  end
  let bit = floor(bit / 2)
end
if pick < 15
  if abs(freq[3 * pick + 4] - target) < abs(freq[3 * pick + 1] - target)
    let pick = pick + 1
  end
end
let fmax = freq[3 * pick]
let fmid = freq[3 * pick + 1]
let fmin = freq[3 * pick + 2]
echo "band search for 7.5 GHz: code $&pick, $&fmax $&fmid $&fmin GHz at 0.20 0.325 0.45 V"

* ----------------------------------------------------------------------------
* Supply pushing at the band picked, vctrl at 0.325 V
* ----------------------------------------------------------------------------
* The supply holds 10 mV below vdd and then 10 mV above it, and each level
* is read in two windows that must agree, after the wait that the bands
* needed. This run keeps the 1 ps step, because its figure is the difference
* of two frequencies and moved 0.11% at 80 steps a period.
let b3 = floor(pick / 8)
let b2 = floor(pick / 4) - 2 * floor(pick / 8)
let b1 = floor(pick / 2) - 2 * floor(pick / 4)
let b0 = pick - 2 * floor(pick / 2)
let level = b3 * supply
alter vband3 dc = $&level
let level = b2 * supply
alter vband2 dc = $&level
let level = b1 * supply
alter vband1 dc = $&level
let level = b0 * supply
alter vband0 dc = $&level
alter @vtune[pwl] = [ 0 0.325 1n 0.325 ]
let lower = supply - 0.01
let upper = supply + 0.01
let reads = ceil(window / bound[1])
let pushed = vector(2)
let spread = 0
let stepping[0] = finest
let stepping[1] = 0

* A level whose windows disagree is run again with the wait doubled, at most
* twice, as a band is. The lower level starts from uic, and at 105 C its off
* plates were still settling after the 3 ns that the bands needed.
let wait[2] = 0
let wait[3] = 0
while wait[2] = 0
  let hold = wait[0] + (2 * reads + 2) * bound[1]
  let holde = hold + edge
  let stop = 2 * hold + edge
  alter @vsupply[pwl] = [ 0 $&lower $&hold $&lower $&holde $&upper ]
  let last = 0
  while last < stop * 0.999
    let maxstep = stepping[0]
    tran 0.5p $&stop 0 $&maxstep uic
    let last = time[length(time) - 1]
    if last < stop * 0.999
      if stepping[1] >= refine
        echo "Error: supply pushing transient stopped at $&last s of $&stop s, also with a $&maxstep s step"
        quit 1
      end
      let stepping[0] = stepping[0] / 2
      let stepping[1] = stepping[1] + 1
      let maxstep = stepping[0]
      echo "supply pushing: transient stopped at $&last s, run again with a $&maxstep s step"
      destroy all
    end
  end

  let wait[2] = 1
  let spread = 0
  let j = 0
  while j < 2
    let opens = wait[0] + j * holde
    let first = -1
    let middle = -1
    let final = -1
    meas tran first when v(o1)=$&half rise=1 td=$&opens
    let count = reads + 1
    meas tran middle when v(o1)=$&half rise=$&count td=$&opens
    let count = 2 * reads + 1
    meas tran final when v(o1)=$&half rise=$&count td=$&opens
    if first <= 0 | middle <= first | final <= middle | final > (j + 1) * hold + j * edge
      echo "Error: supply pushing windows at level $&j do not fit their hold"
      quit 1
    end
    let early = reads / (middle - first)
    let late = reads / (final - middle)
    let drift = abs(early / late - 1)
    if drift > tolerance
      if wait[3] >= 2
        echo "Error: supply pushing level $&j not settled, windows differ by $&drift (limit $&tolerance)"
        quit 1
      end
      echo "supply pushing level $&j: windows differ by $&drift, run again with a longer wait"
      let wait[0] = 2 * wait[0]
      let wait[3] = wait[3] + 1
      let wait[2] = 0
      break
    end
    if drift > spread
      let spread = drift
    end
    let pushed[j] = late
    let j = j + 1
  end
  destroy all
end
let pushing = (pushed[1] - pushed[0]) / 0.02 / 1e9
let spread = spread * 100
let settle = wait[0] * 1e9
echo "supply pushing at code $&pick: $&pushing MHz/mV, windows agree within $&spread % after $&settle ns"

echo "band_high_ghz = $&high"
echo "band_low_ghz = $&low"
echo "overlap_min = $&overlap"
echo "fine_min_pct = $&fine"
echo "pushing_mhz_per_mv = $&pushing"

* tuning table for plot_tuning.py
dc vindex 0 47 1
let bandcode = v(index) * 0 + code
let control = v(index) * 0 + vtuning
let frequency = v(index) * 0 + freq
let current = v(index) * 0 + idd
set wr_singlescale
set wr_vecnames
wrdata vco_tuning.txt bandcode control frequency current
.endc
.end
