# Supply figures of vddr and vdd

The ring takes its supply from its own pin, vddr, and every other block of
the IP hangs on vdd. The noise bench gives, for every path by which a supply
reaches the clock, the supply sinusoid at fref, the least sinusoid in the
band (10 kHz to 100 MHz) with its frequency, and the flat supply noise over
the band whose own jitter is 0.5 ps rms. A figure is a term of its own: it is
added to the loop's own jitter J in root sum square, and the bench prints the
total √(J² + 0.5²) beside the figures (supply_total_ps). Each figure is read
at the channel-2 lock point and at the worst lock point of the corner, the
point that the noise bench names for jitter_worst_ps. The figures come from
short static decks and `.ac` runs of each block's own netlist at the lock
point, and no transient of microseconds is run.

## 1. Points

The channel-2 point keeps the figure names that the datasheet and the review
record cite (vddr_ripple_band_mv, vdd_div_noise_nv_rthz and so on). The worst
point's figures carry the suffix `_worst` (vddr_ripple_band_mv_worst).

| Point | Loop values | Ring waves for the edge decks | Pushing |
|---|---|---|---|
| channel 2 | the point's band, trim code, lock vctrl, Kvco and N, Icp with the detector gain, C3 with the vco input | the mid ring reading (the same point) | own ring deck at the point |
| worst | the point's own line of reach_points.txt (band, code, N, Icp, Kvco, vctrl), C3 of the channel-2 point as the worst budget takes it | the ring reading whose noise the worst point takes (worst_ring_reading of `mazclk.noise worst`) | own ring deck at the point |

The worst point takes its ring noise from the noisier of the three ring
readings, which is not always the reading at its own vctrl. At every corner
the worst point lies at the corner's lowest lock vctrl, which the low reading
reads. At ss it took the low reading. At tt (band 7, channel 4, 0.201 V) and
ff (band 15, channel 3, 0.228 V) it took the high reading (band 6 at 0.420 V
on channel 1 at tt, band 13 at 0.465 V on channel 0 at ff), so its divider,
buffer, qclk and qdiv decks ran on that reading's waves at 7.25 and 7.0 GHz.
The pushing of vddr and of vdd into the ring is measured by the ring deck at
the worst point's own band and vctrl, not taken from a reading.

## 2. Decks

The decks live in bench/supply.tcl, which noise.tcl sources after the worst
point is known. They run on two cores side by side (one task a point), and the
script also runs alone on a finished run folder (`tclsh bench/supply.tcl
RUN_FOLDER`, from supply_inputs.txt, which the bench writes).

| Deck | Circuit | Analysis | Read |
|---|---|---|---|
| supply_ac | cp, cpbias with its ladder's top on a pin of its own (vddl), lpf and the vco input on vctrl; a second cp and cpbias with the pump node and C1's node held at the lock vctrl | `.op`, then `.ac` from 1 kHz to 1 GHz from vdd, then from vddl | vctrl of the first copy with the switches idle; currents into the held nodes of the second with both switches on |
| supply_ring | the vco cell at the point's band and vctrl, loaded by outbuf with the serializer gate and 8 fF on o1 and the prescaler on o2 | four transients of about 3.6 ns: vdd of the band inputs, the cell's vdd pin and the loads 10 mV below and above with vddr held, then vddr alone | ring frequency in two windows of 8 periods after 1.2 ns; the shift of both windows must agree within a tenth or 20 ppm of f |
| supply_divider | prescaler and counters at the point's channel, fdiv into the detector's fb input on the nominal supply | two transients of 24 ring cycles at vdd −/+10 mV | the first fdiv edge |
| supply_output | outbuf, qclk and qdiv, each on a supply of its own, loaded as the qdiv bench loads them | one transient of 48 ring periods whose supplies step in turn: outbuf from its low level, high from period 17; then, with outbuf high, qclk low from 30 and high from 33, qdiv low from 36 and high from 42 | outbuf's clk_out edges after periods 14 and 16 and after 27 and 29 (within 0.02 ps at each level); ck, ckb, q0 and q90 edges against the clk_out rise after the same period, two reads a level (their change must agree) |
| supply_detector | the pfd on the supply that moves with ref and fb through two kit INVx2 each on the nominal supply; a second pfd on the nominal supply whose reference inverters move | two transients of 5.4 ns | up, dn, upb and dnb edges after the second reference edge |

The divider and output decks are driven by one settled cycle of the ring's o2
or o1 from the ISF run, repeated, so the blocks see the ring's own swing and
slope. Each edge delay is the difference of one edge at the two levels; in
the output deck, whose levels follow each other in one transient, it is the
difference of the edge's time within the ring's period, and qclk's and
qdiv's edges are taken against the clk_out rise read after the same period,
so that the buffer's own settling on its high level drops out. The
largest of the rising and falling edges is used for outbuf, of ck and ckb for
qclk and of q0 and q90 (one output of each latch) for qdiv.

**Detector.** A common delay of ref and fb moves no charge, so the detector
is read as the time from the dn edge to the up edge (and from dnb to upb,
the larger of the two taken). Its outputs carry the pump's switch-driver
inputs as the pfd bench loads them (6, 6, 3 and 3 fF). The detector does not
depend on the lock point and is run once a corner.

**Reference buffer.** The IP has none, neither in the pfd cell nor in the
top level. The reference enters every bench and the transistor loop through
two kit INVx2_ASAP7_75t_R on vdd, which stand for the integrator's buffer.
The figure is that pair's, read as a delay of the ref edge against an fb
edge that does not move, and stands for any reference buffer of similar size
on vdd.

**Band inputs.** The band bits drive inverter pairs on vddr, whose outputs
drive the switch gates and the plate-bias gates (before these drivers the
bits drove the gates directly at vdd, section 5). The deck moves vdd of the
band inputs, the cell's vdd pin (its dummy load) and the loads together,
which is every vdd path into the ring frequency, while vddr stays put.

**Pump and bias, ladder.** The idle copy's DC is held at the lock vctrl
through 1 GH from vctrl, which stands for the loop's correction of the idle
leakage and is open above 1 kHz. The switch drives, trim bits and the bias
enable follow vdd, as the detector and controller on vdd drive them.

## 3. From sensitivity to jitter

Each path is reduced to τ(f), the time error at the output per volt of a
supply sinusoid at f, times √2. A sinusoid of amplitude A gives A·τ/√2 rms,
so the ripple is A(f) = √2 · 0.5 ps / τ(f), and flat noise of density S gives
√(S·∫τ² df), so the noise figure is 0.5 ps / √(∫τ² df).

| Path | τ(f) |
|---|---|
| vddr, vdd into the ring | abs(pushing)/(2π·f·f0)·abs(1/(1 + G)) |
| pump and bias, ladder | abs(Kvco)·abs(H(f))/(2π·f·f0)·abs(1/(1 + G)), with H = (1 − d)·H_idle + d·(Z_out·i_out + Z_c1·i_c1) |
| dividers, detector, reference buffer | k·abs(G/(1 + G)) |
| output buffer, qclk, qdiv | k |

G is the open-loop gain at the point's Icp, Kvco and N with the Tref/2
sampling delay, d the reset pulse as a fraction of the cycle, Z_out and Z_c1
the filter's transimpedances to vctrl, and k the edge delay per volt. An edge
at the detector reaches the output through G/(1 + G) alone in time units,
because the phase gain N is cancelled by the output period.

The detector samples once a cycle, so a sinusoid at fref plus an offset moves
each detector edge by a slowly turning amount and lands at the offset, in
band. The fref figure of the dividers, detector and reference buffer is
therefore their least in-band figure, and that of the pump and ladder is the
smaller of the direct path at fref and the pulse's current folded to its
worst offset. The paths past the loop have one figure at every frequency.

All vdd paths share one pin, so a ripple on vdd reaches them together. The
bench also prints vdd_all, the figure of τ summed in magnitude over every vdd
path, which bounds them falling in phase at one frequency.

## 4. Figures

The figures below are schematic block runs with model estimates from
simulated sensitivities, made by `signoff sim signoff/mazclk.toml noise
--corner X` for X = tt, ss and ff on 2026-12-23, one corner at a time, on
commit f12edb4 (the vco with its band bits buffered on vddr). Run folders:
build/signoff/mazclk.sim.noise/spec/noise/X. The table gives each point's
loop figures first, then every path.

| Figure | tt, channel 2 | tt, worst | ss, channel 2 | ss, worst | ff, channel 2 | ff, worst |
|---|---|---|---|---|---|---|
| Lock point (band, channel, vctrl in V) | 7, 2, 0.312 | 7, 4, 0.201 | 2, 2, 0.336 | 3, 2, 0.189 | 14, 2, 0.346 | 15, 3, 0.228 |
| Loop's own jitter J (ps rms) | 0.763 | 0.849 | 0.812 | 0.91 | 0.643 | 0.75 |
| Total with one supply term (ps rms) | 0.912 | 0.985 | 0.953 | 1.04 | 0.815 | 0.901 |
| vddr, ring rail alone: pushing (MHz/mV) | 18.6 | 17.3 | 17.4 | 15.7 | 17.5 | 15 |
| vddr, ring rail alone: ripple at fref (mV) | 0.449 | 0.515 | 0.479 | 0.533 | 0.479 | 0.577 |
| vddr, ring rail alone: least ripple in band (µV at MHz) | 10.6 at 3.3 | 7.27 at 2.36 | 13.3 at 3.53 | 8.34 at 2.16 | 12.1 at 4.13 | 7.64 at 2.79 |
| vddr, ring rail alone: flat noise (nV/√Hz) | 2.24 | 2.06 | 2.47 | 2.19 | 2.51 | 2.28 |
| vdd, band inputs and loads of the ring: pushing (MHz/mV) | -0.0125 | -0.0122 | -0.0107 | -0.00967 | -0.00792 | -0.00976 |
| vdd, band inputs and loads of the ring: ripple at fref (mV) | 669 | 730 | 778 | 863 | 1059 | 885 |
| vdd, band inputs and loads of the ring: least ripple in band (mV at MHz) | 15.8 at 3.3 | 10.3 at 2.36 | 21.6 at 3.53 | 13.5 at 2.16 | 26.7 at 4.13 | 11.7 at 2.79 |
| vdd, band inputs and loads of the ring: flat noise (nV/√Hz) | 3337 | 2922 | 4012 | 3548 | 5557 | 3491 |
| vdd, pump and bias: ripple at fref (mV) | 0.917 | 1.05 | 0.962 | 1.05 | 1.16 | 1.2 |
| vdd, pump and bias: least ripple in band (mV at MHz) | 27.1 at 42.1 | 41.3 at 45.9 | 20.4 at 26.5 | 29.2 at 26.2 | 34.5 at 67 | 60.4 at 74.1 |
| vdd, pump and bias: flat noise (nV/√Hz) | 2248 | 3501 | 1916 | 2795 | 2703 | 4946 |
| vdd, calibration ladder: ripple at fref (mV) | 36.1 | 35.3 | 96.7 | 92.2 | 20.4 | 18.7 |
| vdd, calibration ladder: least ripple in band (mV at MHz) | 71.5 at 17.8 | 120 at 17 | 35.3 at 12.6 | 37.3 at 6.31 | 144 at 26.4 | 278 at 30.8 |
| vdd, calibration ladder: flat noise (nV/√Hz) | 8932 | 14319 | 5570 | 6818 | 14422 | 26010 |
| vdd, prescaler and counters: edge delay (ps/mV) | -0.19 | -0.188 | -0.283 | -0.287 | -0.117 | -0.11 |
| vdd, prescaler and counters: ripple at fref (mV) | 3.22 | 3.05 | 2.26 | 2.12 | 4.97 | 4.77 |
| vdd, prescaler and counters: least ripple in band (mV at MHz) | 3.22 at 2.33 | 3.05 at 1.79 | 2.26 at 2.24 | 2.12 at 1.53 | 4.97 at 3.1 | 4.77 at 2.29 |
| vdd, prescaler and counters: flat noise (nV/√Hz) | 715 | 907 | 452 | 590 | 1075 | 1474 |
| vdd, detector: edge delay (ps/mV) | -0.0082 | -0.0082 | -0.0121 | -0.0121 | -0.0054 | -0.0054 |
| vdd, detector: ripple at fref (mV) | 74.5 | 70 | 52.9 | 50.3 | 108 | 97.3 |
| vdd, detector: least ripple in band (mV at MHz) | 74.5 at 2.33 | 70 at 1.79 | 52.9 at 2.24 | 50.3 at 1.53 | 108 at 3.1 | 97.3 at 2.29 |
| vdd, detector: flat noise (nV/√Hz) | 16570 | 20781 | 10561 | 14010 | 23305 | 30054 |
| vdd, reference buffer: edge delay (ps/mV) | -0.042 | -0.042 | -0.0635 | -0.0635 | -0.0267 | -0.0267 |
| vdd, reference buffer: ripple at fref (mV) | 14.5 | 13.7 | 10.1 | 9.59 | 21.8 | 19.7 |
| vdd, reference buffer: least ripple in band (mV at MHz) | 14.5 at 2.33 | 13.7 at 1.79 | 10.1 at 2.24 | 9.59 at 1.53 | 21.8 at 3.1 | 19.7 at 2.29 |
| vdd, reference buffer: flat noise (nV/√Hz) | 3235 | 4057 | 2012 | 2670 | 4713 | 6078 |
| vdd, output buffer: edge delay (ps/mV) | -0.0569 | -0.0596 | -0.0708 | -0.0702 | -0.0454 | -0.0491 |
| vdd, output buffer: ripple at fref (mV) | 12.4 | 11.9 | 9.99 | 10.1 | 15.6 | 14.4 |
| vdd, output buffer: least ripple in band (mV at MHz) | 12.4 at 0.01 | 11.9 at 0.01 | 9.99 at 0.01 | 10.1 at 0.01 | 15.6 at 0.01 | 14.4 at 0.01 |
| vdd, output buffer: flat noise (nV/√Hz) | 879 | 839 | 706 | 713 | 1100 | 1019 |
| vdd, qclk: edge delay (ps/mV) | -0.0244 | -0.0242 | -0.0336 | -0.0336 | -0.018 | -0.0178 |
| vdd, qclk: ripple at fref (mV) | 29 | 29.3 | 21.1 | 21 | 39.4 | 39.7 |
| vdd, qclk: least ripple in band (mV at MHz) | 29 at 0.01 | 29.3 at 0.01 | 21.1 at 0.01 | 21 at 0.01 | 39.4 at 0.01 | 39.7 at 0.01 |
| vdd, qclk: flat noise (nV/√Hz) | 2049 | 2070 | 1490 | 1488 | 2786 | 2809 |
| vdd, qdiv: edge delay (ps/mV) | -0.0454 | -0.0454 | -0.0703 | -0.0704 | -0.0302 | -0.0292 |
| vdd, qdiv: ripple at fref (mV) | 15.6 | 15.6 | 10.1 | 10 | 23.4 | 24.2 |
| vdd, qdiv: least ripple in band (mV at MHz) | 15.6 at 0.01 | 15.6 at 0.01 | 10.1 at 0.01 | 10 at 0.01 | 23.4 at 0.01 | 24.2 at 0.01 |
| vdd, qdiv: flat noise (nV/√Hz) | 1100 | 1103 | 711 | 710 | 1656 | 1712 |
| vdd, every path at once: ripple at fref (mV) | 0.591 | 0.634 | 0.538 | 0.554 | 0.768 | 0.773 |
| vdd, every path at once: least ripple in band (mV at MHz) | 1.54 at 2.72 | 1.42 at 1.98 | 1.15 at 3.03 | 1.07 at 1.75 | 2.28 at 3.48 | 2 at 2.47 |
| vdd, every path at once: flat noise (nV/√Hz) | 216 | 243 | 154 | 178 | 299 | 340 |

The worst point took its ring noise from the high reading at tt and ff and
from the low reading at ss (section 1).

## 5. Band bits at the switch gates

Before the band drivers, the band bits drove the switch gates and the
plate-bias gates directly at vdd. The same bench on the files of commit
bf2ad62 gave the ring paths below (other paths within 2% of section 4).
vdd into the ring was then the tightest vdd path by an order of magnitude
and set vdd_all, and the band inputs pushed against vddr, so the
ring readings, which step vddr, the band inputs and the loads together, read
about 10% less than vddr alone.

| Point | vddr alone (MHz/mV) | vdd into the ring (MHz/mV) | vdd into the ring, least ripple in band (µV) | dividers, least ripple in band (mV) | every vdd path at once, least ripple in band (µV) |
|---|---|---|---|---|---|
| tt, channel 2 | 20.6 | -2.05 | 96.4 | 3.22 | 91.3 |
| tt, worst | 19.8 | -2.5 | 50.2 | 3.06 | 48.7 |
| ss, channel 2 | 19.5 | -2.13 | 109 | 2.26 | 100 |
| ss, worst | 18.9 | -3.23 | 40.6 | 2.12 | 39.3 |
| ff, channel 2 | 18.3 | -0.8 | 265 | 4.98 | 240 |
| ff, worst | 15.9 | -0.934 | 123 | 5 | 117 |

With the drivers vdd reaches the ring at about −0.01 MHz/mV, near the ring
deck's resolution of 8 kHz/mV, 95 to 335 times less than before, and vddr
alone carries the band gates too, about the sum of the two paths before. The
two windows of that small shift differed by up to 10 ppm of the ring
frequency in one-off runs at ss and ff, which is why the deck's floor is 20
ppm.

## 6. Reading the figures

The dividers set the in-band figure of vdd (2.1 to 5.0 mV alone), and every
vdd path at once allows 1.1 to 2.3 mV in band. vdd into the ring through the
band inputs and loads allows 10 to 27 mV. On vddr the worst point allows 7.3
to 8.3 µV in band against 10.6 to 13.3 µV at channel 2, because the loop's
peaking sits lower there (2.2 to 2.8 MHz against 3.3 to 4.1 MHz), where a
frequency error turns into more phase.

The pump and bias allow 20 to 60 mV in band but only 0.9 to 1.2 mV near
fref, where the reset pulse takes the supply's current through the pump's
current sources into the filter. Ripple that is itself a harmonic of fref is
folded to a static phase offset and adds no jitter. The ladder allows about
19 mV or more everywhere. The detector allows 50 mV or more, because its two
paths move nearly together, while a reference buffer of two INVx2 on vdd
allows 10 to 22 mV. Past the loop the output buffer, qclk and qdiv allow 10
to 40 mV, and on the quarter-rate outputs their three delays add.

## 7. CPU

The bench prints the CPU of the supply decks as vdd_cpu_s, which is part of
the whole bench's cpu_s.

| Deck, CPU s | tt | ss | ff |
|---|---|---|---|
| supply_ac, both points | 4.0 | 4.0 | 4.9 |
| supply_ring, both points | 23.3 | 21.2 | 24.4 |
| supply_divider, both points | 41.2 | 39.1 | 45.0 |
| supply_output, both points | 108.1 | 98.6 | 110.8 |
| supply_detector | 10.4 | 10.8 | 10.6 |
| vdd_cpu_s, every supply deck | 187 | 174 | 196 |
| Whole noise bench, cpu_s | 537 | 490 | 597 |

The two output decks took more than half of it. The supply decks at
channel 2 alone took 44 to 48 s a corner before, so the worst point and the
new paths added 130 to 148 s a corner. The output deck has since become one
transient of 48 periods whose supplies step in turn (section 2): at tt on a
slower machine its two runs took 58.0 and 60.8 s where the former two took
121.3 and 146.9 s, with its figures within 0.44%
(`doc/notes/noise-bench-cpu.md` section 5).

## 8. Not measured

- Supply noise near the harmonics of fref is folded into the band by the
  pulse and by the detector's sampling. The noise figures cover 10 kHz to
  100 MHz, and the folded noise is not included.
- The controller's own supply is not a path of its own. Its outputs are
  static levels whose receivers are on the moving supply in the decks (band
  inputs, trim bits, swallow count), and its switching currents were not
  simulated.
- The both-on currents are read into a held pump node and C1 node, not into
  the filter, which puts about 1.27 times the charge into a held node, so the
  pump's and ladder's figures near fref are likely on the safe side by up to
  that ratio.
- The pulse's own switching edges were not simulated with a supply ripple.
- The paths were not run with mismatch or on an extracted netlist, and the
  vco input capacitance of the worst point is the channel-2 point's.
