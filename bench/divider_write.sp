divider write bench: channel writes in lock against the swallow counter reload
* ----------------------------------------------------------------------------
* divider_write.sp  channel writes at phases across the divided cycle
* ----------------------------------------------------------------------------

.option method=trap
.csparam half    = {vdd/2}
.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supplies and clock at the channel 2 ring frequency
* ----------------------------------------------------------------------------
vsup   vdd    0  {vdd}
vdiv   vdiv   0  {vdd}
vin    clksrc 0  pulse(0 {vdd} 20p 15p 15p 51.67p 133.33p)

xd1    0 vdd clksrc clkb INVx2_ASAP7_75t_R
xd2    0 vdd clkb   pclk INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Channel bits, each driven by a kit inverter as from the controller flop
* ----------------------------------------------------------------------------
vb2    sb2    0  pwl(0 0 1 0)
vb1    sb1    0  pwl(0 0 1 0)
vb0    sb0    0  pwl(0 0 1 0)
xs2    0 vdd sb2 s2 INVx1_ASAP7_75t_R
xs1    0 vdd sb1 s1 INVx1_ASAP7_75t_R
xs0    0 vdd sb0 s0 INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Divider, with the detector fb input as the fdiv load
* ----------------------------------------------------------------------------
xpre   pclk mc pout vdiv 0 prescaler
xcnt   pout s2 s1 s0 mc fdiv calclk vdiv 0 counters
xpfd   0 fdiv up upb dn dnb vdd 0 pfd cwire=0.30f
ccal   calclk 0 1f
cup    up     0 1f
cupb   upb    0 1f
cdn    dn     0 1f
cdnb   dnb    0 1f

.control

* ----------------------------------------------------------------------------
* Write schedule
* ----------------------------------------------------------------------------
* Write k goes to chain[k mod 5], so every step of 2, 3, 4, 0, 4, 2 recurs
* every five writes, and lands at (k mod 8 + 1/2)/8 of the divided period
* after the reload edge that takes the word before it. Forty writes give
* every step at eight phases. The bits switch within 4 ps of each other,
* except at 1/16 and 15/16, the phases nearest a reload, where they are
* skewed by 50 ps, s2 first and s0 first in turn.
setplot const
let tin    = 1e-9/7.5
let tstep  = tin/50
let ramp   = 20e-12
let writes = 40
let first  = 2
compose chain  values 3 4 0 4 2
compose delay2 values 0     0      50e-12
compose delay1 values 2e-12 25e-12 25e-12
compose delay0 values 4e-12 50e-12 0

let phase   = vector(writes)
let pattern = vector(writes)
let k = 0
while k < writes
  let slot = k - 8*floor(k/8)
  let phase[k] = (slot + 0.5)/8
  let pattern[k] = 0
  if slot = 0 or slot = 7
    let pattern[k] = 1 + floor(k/8) - 2*floor(k/16)
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Run 1: channel 2 held, reload edge found
* ----------------------------------------------------------------------------
* The divider starts from zero on every node, so its first fdiv edge is left
* out. The reload edge is the last prescaler rise before an fdiv rise, and the
* second run, which starts identically, is scheduled from it.
let width = tin/2 - 15e-12
alter @vin[pulse] = [ 0 $&vsupply 20p 15p 15p $&width $&tin ]
alter @vb2[pwl] = [ 0 $&vsupply 1 $&vsupply ]
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vb0[pwl] = [ 0 $&vsupply 1 $&vsupply ]
let tstop = tin*40
tran $&tstep $&tstop uic

let tlast = time[length(time)-1]
if tlast < tstop*0.9999
  echo "Error: transient stopped at $&tlast of $&tstop"
  quit 1
end

let edge = -1
let reload = -1
meas tran edge when v(fdiv)=$&half rise=$&first
if edge < 0
  echo "Error: fdiv edge $&first missing in the first run"
  quit 1
end
meas tran reload when v(pout)=$&half rise=last to=$&edge
if reload < 0
  echo "Error: prescaler edge missing before fdiv"
  quit 1
end

* The schedule is kept in the const plot, which every later plot can read
set first_run = $curplot
setplot const
let start = {$first_run}.edge
let lead  = {$first_run}.edge - {$first_run}.reload

* ----------------------------------------------------------------------------
* Expected edges and bit waveforms
* ----------------------------------------------------------------------------
* Period j starts at fdiv rise j + first and divides by 28 plus the word
* taken at its reload. Write k falls in period k and is taken at the reload
* that starts period k + 1.
let periods  = writes + 2
let ratio    = vector(periods)
let expected = vector(periods + 1)
let ratio[0] = 30
let expected[0] = start
let j = 1
while j < periods
  let k = min(j, writes) - 1
  let ratio[j] = 28 + chain[k - 5*floor(k/5)]
  let j = j + 1
end
let j = 0
while j < periods
  let expected[j+1] = expected[j] + ratio[j]*tin
  let j = j + 1
end

let points = 4*writes + 4
let wave2 = vector(points)
let wave1 = vector(points)
let wave0 = vector(points)
let wave2[0] = 0
let wave1[0] = 0
let wave0[0] = 0
let old = 2
let wave2[1] = vsupply
let wave1[1] = 0
let wave0[1] = vsupply
let k = 0
while k < writes
  let word    = chain[k - 5*floor(k/5)]
  let skew    = pattern[k]
  let moment  = expected[k] - lead + phase[k]*ratio[k]*tin
  let old2 = floor(old/4)
  let old1 = floor(old/2) - 2*old2
  let old0 = old - 2*floor(old/2)
  let new2 = floor(word/4)
  let new1 = floor(word/2) - 2*new2
  let new0 = word - 2*floor(word/2)
  let p = 4*k + 2
  let wave2[p]   = moment + delay2[skew]
  let wave2[p+1] = vsupply*(1 - old2)
  let wave1[p]   = moment + delay1[skew]
  let wave1[p+1] = vsupply*(1 - old1)
  let wave0[p]   = moment + delay0[skew]
  let wave0[p+1] = vsupply*(1 - old0)
  let wave2[p+2] = moment + delay2[skew] + ramp
  let wave2[p+3] = vsupply*(1 - new2)
  let wave1[p+2] = moment + delay1[skew] + ramp
  let wave1[p+3] = vsupply*(1 - new1)
  let wave0[p+2] = moment + delay0[skew] + ramp
  let wave0[p+3] = vsupply*(1 - new0)
  let old = word
  let k = k + 1
end

let tstop = expected[periods] + 10*tin
let wave2[points-2] = tstop + 1e-9
let wave1[points-2] = tstop + 1e-9
let wave0[points-2] = tstop + 1e-9
let wave2[points-1] = wave2[points-3]
let wave1[points-1] = wave1[points-3]
let wave0[points-1] = wave0[points-3]

* ----------------------------------------------------------------------------
* Run 2: the writes
* ----------------------------------------------------------------------------
alter @vb2[pwl] = wave2
alter @vb1[pwl] = wave1
alter @vb0[pwl] = wave0
tran $&tstep $&tstop uic

let tlast = time[length(time)-1]
if tlast < tstop*0.9999
  echo "Error: transient stopped at $&tlast of $&tstop"
  quit 1
end

* ----------------------------------------------------------------------------
* Divided periods against the words taken
* ----------------------------------------------------------------------------
* A period passes when it is the expected integer within 0.05 input periods.
* Anything else, a partial word or a word taken one reload early or late,
* counts as a bad period.
let edge = -1
meas tran edge when v(fdiv)=$&half rise=$&first
if edge < 0 or abs(edge - start) > 1e-12
  echo "Error: the second run does not start as the first"
  quit 1
end
let rise = first
let j = 0
let bad = 0
let worst = 0
let counted = 0
while j < periods
  let rise = rise + 1
  let edge_next = -1
  meas tran edge_next when v(fdiv)=$&half rise=$&rise
  if edge_next < 0
    echo "Error: fdiv edge $&rise missing"
    quit 1
  end
  let count = (edge_next - edge)/tin
  let target = ratio[j]
  let deviation = abs(count - target)
  let counted = counted + 1
  if deviation > 0.05 or count < 27.95 or count > 32.05
    let bad = bad + 1
    echo "bad period $&j: $&count against $&target"
  end
  if deviation > worst
    let worst = deviation
  end
  let edge = edge_next
  let j = j + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "bad_periods = $&bad"
echo "periods_read = $&counted"
echo "period_error_max = $&worst"
let lead_ps = lead*1e12
echo "reload_to_fdiv_ps = $&lead_ps"
quit 0
.endc

.end
