divider bench: prescaler and counters divide ratio and top frequency
* ----------------------------------------------------------------------------
* divider.sp  divide ratio and top input frequency
* ----------------------------------------------------------------------------

.option method=trap
.csparam half    = {vdd/2}
.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supplies, clock and channel code
* ----------------------------------------------------------------------------
vsup   vdd    0  {vdd}
vdiv   vdiv   0  {vdd}
vin    clksrc 0  pulse(0 {vdd} 20p 15p 15p 51.67p 133.33p)
vs2    s2     0  0
vs1    s1     0  0
vs0    s0     0  0

* Clock driver standing in for the ring node
xd1    0 vdd clksrc clkb INVx2_ASAP7_75t_R
xd2    0 vdd clkb   pclk INVx2_ASAP7_75t_R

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
* Divide ratio for S = 0 to 4 at 7.5 GHz
* ----------------------------------------------------------------------------
* Every run starts from zero on every node, so the first fdiv edge is skipped
* and the ratio is taken over the next two divided periods. Results are kept
* in shell variables because each run opens a new plot.
foreach s 0 1 2 3 4
  setplot const
  let tin = 1e-9/7.5
  let pw = tin/2 - 15e-12
  alter @vin[pulse] = [ 0 $&vsupply 20p 15p 15p $&pw $&tin ]
  let bit2 = floor($s/4)
  let bit1 = floor($s/2) - 2*bit2
  let bit0 = $s - 2*floor($s/2)
  let level2 = bit2*vsupply
  let level1 = bit1*vsupply
  let level0 = bit0*vsupply
  alter vs2 dc = $&level2
  alter vs1 dc = $&level1
  alter vs0 dc = $&level0
  let ratio = 28 + $s
  let tstep = tin/50
  let tstop = tin*ratio*3.3
  tran $&tstep $&tstop uic

  let tlast = time[length(time)-1]
  if tlast < tstop*0.9999
    echo "Error: transient stopped at $&tlast of $&tstop"
    quit 1
  end

  let edge2 = -1
  let edge3 = -1
  let edge4 = -1
  meas tran edge2 when v(fdiv)=$&half rise=2
  meas tran edge3 when v(fdiv)=$&half rise=3
  meas tran edge4 when v(fdiv)=$&half rise=4
  if edge2 < 0 or edge3 < 0 or edge4 < 0
    echo "Error: fdiv edges missing for S = $s"
    quit 1
  end

  * Worse of the two periods
  let count = (edge3 - edge2)/tin
  let count_b = (edge4 - edge3)/tin
  if abs(count_b - ratio) > abs(count - ratio)
    let count = count_b
  end
  set n_s$s = "$&count"

  * Supply current and clock to fdiv delay, at N = 30
  if $s = 2
    let idiv = 0
    let outrise = -1
    let clkrise = -1
    meas tran idiv avg i(vdiv) from=$&edge2 to=$&edge4
    meas tran outrise when v(pout)=$&half rise=last to=$&edge3
    meas tran clkrise when v(pclk)=$&half rise=last to=$&outrise
    if outrise < 0 or clkrise < 0
      echo "Error: prescaler edges missing"
      quit 1
    end
    let current = -idiv*1e6
    let delay = (edge3 - clkrise)*1e12
    let delay_out = (outrise - clkrise)*1e12
    set idiv_ua = "$&current"
    set fdiv_delay_ps = "$&delay"
    set pout_delay_ps = "$&delay_out"
  end
end

* ----------------------------------------------------------------------------
* Top input frequency at N = 32
* ----------------------------------------------------------------------------
* One divided period after the first edge is counted at each frequency, and the
* search stops at the first wrong count.
alter vs2 dc = $&vsupply
alter vs1 dc = 0
alter vs0 dc = 0
set fmax_ghz = 0
set searching = 1
foreach f 10 12 14 16 18 20
  if $searching = 1
    setplot const
    let tin = 1e-9/$f
    let pw = tin/2 - 15e-12
    alter @vin[pulse] = [ 0 $&vsupply 20p 15p 15p $&pw $&tin ]
    let tstep = tin/50
    let tstop = tin*32*2.3
    tran $&tstep $&tstop uic

    let tlast = time[length(time)-1]
    if tlast < tstop*0.9999
      echo "Error: transient stopped at $&tlast of $&tstop"
      quit 1
    end

    let edge2 = -1
    let edge3 = -1
    meas tran edge2 when v(fdiv)=$&half rise=2
    meas tran edge3 when v(fdiv)=$&half rise=3
    let good = 0
    if edge2 > 0 and edge3 > 0
      if abs((edge3 - edge2)/tin - 32) < 0.1
        let good = 1
      end
    end
    if good = 1
      set fmax_ghz = $f
    else
      set searching = 0
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "n_s0 = $n_s0"
echo "n_s1 = $n_s1"
echo "n_s2 = $n_s2"
echo "n_s3 = $n_s3"
echo "n_s4 = $n_s4"
echo "fmax_ghz = $fmax_ghz"
echo "idiv_ua = $idiv_ua"
echo "fdiv_delay_ps = $fdiv_delay_ps"
echo "pout_delay_ps = $pout_delay_ps"
quit 0
.endc

.end
