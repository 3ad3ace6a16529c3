* mazclk vco band and fine-range bench
* ----------------------------------------------------------------------------
* vco.sp  oscillator band and fine-range bench
* ----------------------------------------------------------------------------

.option method=trap

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vsense   vdd    vddvco 0
vtune    tune   0      0.325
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
xvco     vctrl band3 band2 band1 band0 o1 o2 o3 vddvco 0 vco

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
let stop = 3e-9

* band and tuning sweep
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
  let j = 0
  while j < 3
    let row = 3 * k + j
    let level = tunes[j]
    alter vtune dc = $&level
    tran 0.5p $&stop 0 1p uic
    let last = time[length(time) - 1]
    if last < stop * 0.999
      echo "Error: transient stopped at $&last s of $&stop s (code $&k, vctrl $&level V)"
      quit 1
    end
    let start = -1
    let finish = -1
    meas tran start when v(o1)=$&half rise=4
    meas tran finish when v(o1)=$&half rise=10
    if start <= 0 | finish <= start
      echo "Error: no oscillation at code $&k, vctrl $&level V"
      quit 1
    end
    meas tran current avg i(vsense) from=$&start to=$&finish
    let freq[row] = 6 / (finish - start) / 1e9
    let idd[row] = current * 1e3
    let code[row] = k
    let vtuning[row] = level
    destroy all
    let j = j + 1
  end

  * the next band is slower, so its run is sized from this one at 0.45 V
  let stop = 13 / (freq[3 * k + 2] * 1e9) + 0.4e-9
  let k = k + 1
end

* figures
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
echo "band_high_ghz = $&high"
echo "band_low_ghz = $&low"
echo "overlap_min = $&overlap"
echo "fine_min_pct = $&fine"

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
