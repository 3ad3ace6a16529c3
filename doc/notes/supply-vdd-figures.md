# Supply figures of vdd: pump, ladder, dividers and output buffer

The ring takes its supply from its own pin, vddr. Every other block of the
IP hangs on vdd: the pump and its bias (cp, cpbias), the calibration ladder
inside cpbias, the feedback dividers (prescaler, counters) and the output
buffer (outbuf). The noise bench (bench/noise.tcl, model/mazclk/supply.py
through `mazclk.noise budget`) gives for each of these paths, at the
channel-2 lock point of every corner, the same figures as for vddr: the
supply sinusoid at fref, the least sinusoid in the band with its frequency,
and the flat supply noise over 10 kHz to 100 MHz that add 0.5 ps rms to the
loop's own jitter. Each path is measured on the block's own netlist with
short static decks and `.ac` runs, and no transient of microseconds is run.

## 1. Decks

The three decks run at the channel-2 lock point of the corner (band, trim,
lock vctrl and vco input capacitance as the bench finds them), after the
ring readings and beside each other on two cores.

| Deck | Circuit | Analysis | Read |
|---|---|---|---|
| supply_ac | cp, cpbias with its ladder on a pin of its own (vddl), lpf and the vco input on vctrl; a second cp and cpbias with the pump node and C1's node held at the lock vctrl | `.op`, then `.ac` from 1 kHz to 1 GHz (20 points a decade) with the source on vdd, then on vddl | vctrl of the first copy with the switches idle, the currents into the held nodes of the second with both switches on |
| supply_divider | prescaler and counters at channel 2, fdiv loading the detector's fb input (pfd on the nominal supply) | two transients of 24 ring cycles, vdd 10 mV below and above nominal | the first fdiv edge at half the nominal supply |
| supply_outbuf | outbuf into one kit INVx8_ASAP7_75t_R and 8 fF, as the ring bench loads it | two transients of 36 ring cycles, vdd 10 mV below and above nominal | rising and falling clk_out edges after cycles 20 and 33 at half the nominal supply |

**Pump and bias.** In lock the pump is idle except in the reset pulse, a
fraction d of each cycle (d = reset width times fref, pump_duty). The idle
copy sits on the free filter, as the loop has it. Its DC is held at the lock
vctrl through 1 GH from vctrl, which stands for the loop's own correction of
the idle leakage and is open above 1 kHz (0.16 pS at 1 kHz against 0.5 µS of
C1). The held copy gives the current that the pulse would put into the
filter. The switch drives, the trim bits and the bias enable follow vdd, as
the detector and the controller on vdd drive them. Between 10 kHz and
1 MHz vdd reaches vctrl through the idle pump at 2.4·10⁻⁴ V/V at tt, rising
to 7·10⁻³ V/V at 100 MHz, where C1 is cut off behind R1.

**Ladder.** The ladder's top device, whose drain feeds the resistor above
vcal_hi, is moved onto vddl in a copy of the corner's cpbias netlist, so
the second `.ac` reads the ladder alone. In lock its taps reach the filter
through the off selection switches into the idle buffer's input, which
follows the pump node. vcal_mid is also the reference of the bias loop, so
the ladder's figure includes the pump currents that follow it in the pulse.

**Dividers.** The divider is driven with one settled cycle of the ring's o2
at the lock point, taken from the ISF run and repeated, so the prescaler
sees the ring's own swing and slope. The ring's o2 is an ideal source here,
so the two supply levels give the same edge and their difference is the
change of the delay from o2 to fdiv. The detector and the load stay on the
nominal supply, as they would if the divider had its own pin.

**Output buffer.** The same is done with o1. The buffer's first stage is
self-biased behind a coupling capacitor, so the deck checks that the edges
after cycle 20 and after cycle 33 give one delay within 0.02 ps at each
level. The larger of the rising and falling edges' sensitivities is used,
since the serializer takes both edges.

## 2. From sensitivity to jitter

Each path is reduced to τ(f), the output time error per volt of a supply
sinusoid at f, times √2. The jitter that the figures allow is the same as
for vddr: a = √((J + 0.5 ps)² − J²), with J the loop's jitter at the
channel-2 point (vddr_added_ps). A sinusoid of amplitude A then adds
A·τ(f)/√2, so the ripple is A(f) = √2·a/τ(f), and flat noise over the band
adds √(S·∫τ² df), so the noise is a/√(∫τ² df).

| Path | τ(f) |
|---|---|
| pump and bias, ladder | abs(Kvco)·abs(H(f))/(2π·f·f0)·abs(1/(1 + G)), with H = (1 − d)·H_idle + d·(Z_out·i_out + Z_c1·i_c1) |
| dividers | k_div·abs(G/(1 + G)) |
| output buffer | k_buf |

G is the loop gain of the budget at the corner's Icp, Kvco and N with the
sampling delay, Z_out and Z_c1 the filter's transimpedances to vctrl from the
pump node and from C1's node, with the vco input on C3, and k_div and k_buf
the delay sensitivities in s/V. In time units a detector edge reaches the
output through G/(1 + G) alone, because the phase gain N is cancelled by the
output period, N times shorter than the reference's.

The detector samples once a cycle, which sets the figures at fref. A
sinusoid at fref plus an offset moves every fdiv edge by a slowly turning
amount and lands in the band at the offset, so the divider's figure at fref
is its least in-band figure (exactly at fref it is a static phase offset).
The reset pulse folds the pump's supply current the same way: a sinusoid
near fref puts d·abs(i(fref)) into the filter at the offset. The fref figure
of the pump and of the ladder is the smaller of the direct path at fref and
this folded one at its worst offset in the band. The buffer is past the loop,
so its figure is the same at every frequency, and the frequency printed with
its least ripple is the band's lower end.

## 3. Figures

The figures below are schematic block runs, model estimates from simulated
sensitivities, made by `signoff sim signoff/mazclk.toml noise --corner X`
for X = tt, ss and ff on 2026-12-22, on the working tree of commit 30872f6
with the decks above. Every figure is for one path alone and adds 0.5 ps rms
to the loop's jitter at the channel-2 lock point.

The table gives the lock point's own figures first, then every path.

| Figure | tt | ss | ff |
|---|---|---|---|
| Loop jitter at the channel-2 point (ps rms) | 0.762 | 0.810 | 0.643 |
| Jitter that each figure adds, a (ps rms) | 1.006 | 1.030 | 0.945 |
| Reset pulse, fraction of the cycle | 0.0125 | 0.0176 | 0.0096 |
| Pump and bias: ripple at fref (mV) | 1.84 | 1.98 | 2.2 |
| Pump and bias: least ripple in band (mV at MHz) | 54.5 at 42.1 | 42 at 26.5 | 65.2 at 67 |
| Pump and bias: flat noise (nV/√Hz) | 4518 | 3944 | 5103 |
| Pump and bias: vctrl per vdd, in-band peak (µV/mV at MHz) | 14.6 at 100 | 14.4 at 79.4 | 14.2 at 100 |
| Pump and bias: pushing through vctrl, in-band peak (MHz/mV) | 0.0847 | 0.0742 | 0.0878 |
| Ladder: ripple at fref (mV) | 72.7 | 199 | 38.7 |
| Ladder: least ripple in band (mV at MHz) | 144 at 17.8 | 72.7 at 12.6 | 272 at 26.4 |
| Ladder: flat noise (nV/√Hz) | 17955 | 11467 | 27226 |
| Ladder: vctrl per vdd, in-band peak (µV/mV at MHz) | 1.83 at 39.8 | 2.45 at 25.1 | 1.92 at 0.01 |
| Ladder: pushing through vctrl, in-band peak (MHz/mV) | 0.0106 | 0.0127 | 0.0119 |
| Dividers: ripple at fref (mV) | 6.47 | 4.66 | 9.41 |
| Dividers: least ripple in band (mV at MHz) | 6.47 at 2.33 | 4.66 at 2.24 | 9.41 at 3.1 |
| Dividers: flat noise (nV/√Hz) | 1439 | 931 | 2031 |
| Dividers: edge delay (ps/mV) | -0.19 | -0.282 | -0.117 |
| Output buffer: ripple at fref (mV) | 25.2 | 21 | 29.8 |
| Output buffer: least ripple in band (mV at MHz) | 25.2 at 0.01 | 21 at 0.01 | 29.8 at 0.01 |
| Output buffer: flat noise (nV/√Hz) | 1783 | 1482 | 2105 |
| Output buffer: edge delay (ps/mV) | -0.0564 | -0.0695 | -0.0449 |
| vddr for comparison: least ripple in band (mV at MHz) | 0.0213 at 3.3 | 0.0274 at 3.53 | 0.0229 at 4.13 |
| vddr for comparison: flat noise (nV/√Hz) | 4.50 | 5.07 | 4.75 |

## 4. Whether to separate

**Pump and bias.** The path is set by the reset pulse. In band the pump
allows 42 to 65 mV of ripple and 3.9 to 5.1 µV/√Hz, about two thousand times
what vddr allows. Near fref it allows only 1.8 to 2.2 mV, because the pulse
takes the supply's current through the pump's large current-source devices
(about 1 pF from vdd at fref at tt) into the filter. At the harmonics of fref
up to 1 GHz the folded current grows to 1.46 times the fundamental's at tt,
which gives 1.3 mV near 4·fref. Ripple that is itself a harmonic of fref, as
from logic clocked by the reference or by the PLL's own output, is folded to
a static phase offset and adds no jitter. A separate pin would carry the same
requirement, so the pump and bias stay on vdd, and the figure near fref is
the integrator's requirement for ripple that is not locked to fref.

**Ladder.** It allows 39 mV or more near fref and 73 mV or more in band at
every corner, so its supply needs no care and it stays inside cpbias on vdd.

**Dividers.** The fdiv edge moves 0.12 to 0.28 ps per mV of vdd, and the
loop passes it in band with its peaking, so the dividers allow 4.7 to 9.4 mV
of ripple near 2 to 3 MHz (and near fref) and 0.9 to 2.0 µV/√Hz. This is the
tightest figure of vdd in band. It is still two orders above vddr's and of
the order of the pump's near fref, so the dividers stay on vdd and their
figure sets the in-band requirement of vdd.

**Output buffer.** Its edges move 0.045 to 0.070 ps per mV after the loop,
which allows 21 to 30 mV at any frequency and 1.5 to 2.1 µV/√Hz over the
band. It stays on vdd.

The four paths share vdd, so a ripple on vdd reaches all of them at once and
their errors add. Taking the least in-band ripple of the pump, dividers and
buffer as if they fell at one frequency and in phase gives a bound for the
shared vdd of 4.7 mV at tt, 3.5 mV at ss and 6.4 mV at ff, against the
dividers' 6.5, 4.7 and 9.4 mV alone.

## 5. CPU

The bench prints the CPU of the three decks as vdd_cpu_s. The table gives
it at each corner beside the whole bench's cpu_s, which includes it.

| Deck | tt | ss | ff |
|---|---|---|---|
| supply_ac (CPU s) | 4.1 | 3.1 | 3.7 |
| supply_divider (CPU s) | 33.8 | 32.9 | 37.0 |
| supply_outbuf (CPU s) | 6.9 | 7.7 | 7.1 |
| vdd_cpu_s, all three (CPU s) | 44.8 | 43.6 | 47.8 |
| Whole noise bench, cpu_s (CPU s) | 1159 | 1202 | 1389 |

The divider's transients take three quarters of it. The ring's cycle is
written into the deck on every other phase of the ISF table: in a hand run
at tt, a breakpoint at every phase made each cycle of the divider's run 1.7
times as long and moved its delay sensitivity by 0.8%.

## 6. Not measured

- Supply noise near the harmonics of fref is folded into the band by the
  pulse and by the divider. The noise figures are for noise within 10 kHz to
  100 MHz, as for vddr, and the noise folded from around fref and its
  harmonics is not included.
- The detector (pfd), the reference buffers, the controller and the
  quarter-rate clock (qclk, qdiv) are on vdd and were not measured. The
  detector's delay and reset width move with vdd like the divider's edge.
- The band-switch gates of the ring are driven from vdd by the controller.
  The review estimated 1.1 MHz/mV of pushing through them at ff code 15
  (part 5, S1), about a sixteenth of the ring's pushing on vddr, which would
  make them the tightest path on vdd. No deck here measures it.
- The figures are for the channel-2 lock point. Other lock points in reach
  were not read, and the paths were not run with mismatch or on the
  extracted netlist.
- The both-on currents are read into a pump node and a C1 node held by
  ideal sources, not into the filter. Into a held output the detector and
  pump put 1.27 times the charge that they put into the filter (pd_slope
  held over free, loop bench at tt of the CI run of 7727fef), so the pump's
  and ladder's figures near fref are likely low, that is on the safe side,
  by up to about that ratio; the free reading was not made.
- The pulse's current is the small-signal current of the both-on state held
  at DC, averaged over the pulse. The switching edges of the pulse itself
  were not simulated with a supply ripple.
