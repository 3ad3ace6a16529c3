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
and band 12 at 0.470 V, both channel 1), so its divider, buffer, qclk and
qdiv decks ran on that reading's waves at 7.25 GHz. The pushing of vddr and
of vdd into the ring is measured by the ring deck at the worst point's own
band and vctrl, not taken from a reading.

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
| supply_output | outbuf, qclk and qdiv, each on a supply of its own, loaded as the qdiv bench loads them | two transients of 36 cycles for outbuf, two of 19 for qclk and for qdiv | outbuf's clk_out edges after cycles 20 and 32 (one delay within 0.02 ps at each level); ck, ckb, q0 and q90 edges after cycles 10 and 16 (their change must agree) |
| supply_detector | the pfd on the supply that moves with ref and fb through two kit INVx2 each on the nominal supply; a second pfd on the nominal supply whose reference inverters move | two transients of 5.4 ns | up, dn, upb and dnb edges after the second reference edge |

The divider and output decks are driven by one settled cycle of the ring's o2
or o1 from the ISF run, repeated, so the blocks see the ring's own swing and
slope. Each edge delay is the difference of one edge at the two levels. The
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

**Band inputs.** In the vco of the runs in section 4 the band bits drive the
switch gates and the plate-bias gates directly, so their high level is vdd.
With the band drivers they drive inverter pairs on vddr instead (section 5).
Either way the deck moves vdd of the band inputs, the cell's vdd pin (its
dummy load) and the loads together, which is every vdd path into the ring
frequency, while vddr stays put.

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
the bench and model files of commit bf2ad62, whose vco still drives the band
switches from the band bits directly (the ring deck's window floor was
loosened from 5 to 20 ppm after these runs, and every window passed the
tighter floor). Run folders: build/signoff/mazclk.sim.noise/spec/noise/X.
The table gives each point's loop figures first, then every path.

| Figure | tt, channel 2 | tt, worst | ss, channel 2 | ss, worst | ff, channel 2 | ff, worst |
|---|---|---|---|---|---|---|
| Lock point (band, channel, vctrl in V) | 7, 2, 0.312 | 7, 4, 0.201 | 2, 2, 0.336 | 3, 2, 0.190 | 14, 2, 0.346 | 15, 3, 0.228 |
| Loop's own jitter J (ps rms) | 0.762 | 0.847 | 0.81 | 0.907 | 0.643 | 0.75 |
| Total with one supply term (ps rms) | 0.911 | 0.984 | 0.952 | 1.04 | 0.815 | 0.901 |
| vddr, ring rail alone: pushing (MHz/mV) | 20.6 | 19.8 | 19.5 | 18.9 | 18.3 | 15.9 |
| vddr, ring rail alone: ripple at fref (mV) | 0.405 | 0.45 | 0.427 | 0.442 | 0.458 | 0.543 |
| vddr, ring rail alone: least ripple in band (µV at MHz) | 9.56 at 3.3 | 6.36 at 2.36 | 11.9 at 3.53 | 6.95 at 2.17 | 11.6 at 4.13 | 7.22 at 2.81 |
| vddr, ring rail alone: flat noise (nV/√Hz) | 2.02 | 1.8 | 2.2 | 1.82 | 2.41 | 2.15 |
| vdd, band inputs and loads of the ring: pushing (MHz/mV) | -2.05 | -2.5 | -2.13 | -3.23 | -0.8 | -0.934 |
| vdd, band inputs and loads of the ring: ripple at fref (mV) | 4.08 | 3.55 | 3.93 | 2.58 | 10.5 | 9.25 |
| vdd, band inputs and loads of the ring: least ripple in band (µV at MHz) | 96.4 at 3.3 | 50.2 at 2.36 | 109 at 3.53 | 40.6 at 2.17 | 265 at 4.13 | 123 at 2.81 |
| vdd, band inputs and loads of the ring: flat noise (nV/√Hz) | 20.4 | 14.2 | 20.3 | 10.6 | 55.1 | 36.6 |
| vdd, pump and bias: ripple at fref (mV) | 0.917 | 1.05 | 0.962 | 1.05 | 1.16 | 1.21 |
| vdd, pump and bias: least ripple in band (mV at MHz) | 27.1 at 42.1 | 41.2 at 45.9 | 20.4 at 26.5 | 29 at 26.2 | 34.5 at 67 | 60.3 at 74.1 |
| vdd, pump and bias: flat noise (nV/√Hz) | 2246 | 3496 | 1915 | 2784 | 2700 | 4941 |
| vdd, calibration ladder: ripple at fref (mV) | 36.1 | 35.3 | 96.7 | 92.3 | 20.5 | 18.8 |
| vdd, calibration ladder: least ripple in band (mV at MHz) | 71.4 at 17.8 | 120 at 17.1 | 35.3 at 12.6 | 37.4 at 6.31 | 144 at 26.4 | 278 at 30.9 |
| vdd, calibration ladder: flat noise (nV/√Hz) | 8926 | 14303 | 5568 | 6808 | 14404 | 25993 |
| vdd, prescaler and counters: edge delay (ps/mV) | -0.19 | -0.188 | -0.282 | -0.287 | -0.117 | -0.105 |
| vdd, prescaler and counters: ripple at fref (mV) | 3.22 | 3.06 | 2.26 | 2.12 | 4.98 | 5 |
| vdd, prescaler and counters: least ripple in band (mV at MHz) | 3.22 at 2.33 | 3.06 at 1.8 | 2.26 at 2.24 | 2.12 at 1.53 | 4.98 at 3.1 | 5 at 2.29 |
| vdd, prescaler and counters: flat noise (nV/√Hz) | 715 | 907 | 452 | 588 | 1075 | 1542 |
| vdd, detector: edge delay (ps/mV) | -0.0082 | -0.0082 | -0.0121 | -0.0121 | -0.0054 | -0.0054 |
| vdd, detector: ripple at fref (mV) | 74.5 | 70 | 52.9 | 50.4 | 108 | 97.4 |
| vdd, detector: least ripple in band (mV at MHz) | 74.5 at 2.33 | 70 at 1.8 | 52.9 at 2.24 | 50.4 at 1.53 | 108 at 3.1 | 97.4 at 2.29 |
| vdd, detector: flat noise (nV/√Hz) | 16568 | 20774 | 10556 | 13982 | 23272 | 30024 |
| vdd, reference buffer: edge delay (ps/mV) | -0.042 | -0.042 | -0.0635 | -0.0635 | -0.0267 | -0.0267 |
| vdd, reference buffer: ripple at fref (mV) | 14.5 | 13.7 | 10.1 | 9.6 | 21.8 | 19.7 |
| vdd, reference buffer: least ripple in band (mV at MHz) | 14.5 at 2.33 | 13.7 at 1.8 | 10.1 at 2.24 | 9.6 at 1.53 | 21.8 at 3.1 | 19.7 at 2.29 |
| vdd, reference buffer: flat noise (nV/√Hz) | 3235 | 4056 | 2011 | 2664 | 4707 | 6072 |
| vdd, output buffer: edge delay (ps/mV) | -0.057 | -0.0597 | -0.0708 | -0.0703 | -0.0456 | -0.0481 |
| vdd, output buffer: ripple at fref (mV) | 12.4 | 11.9 | 9.98 | 10.1 | 15.5 | 14.7 |
| vdd, output buffer: least ripple in band (mV at MHz) | 12.4 at 0.01 | 11.9 at 0.01 | 9.98 at 0.01 | 10.1 at 0.01 | 15.5 at 0.01 | 14.7 at 0.01 |
| vdd, output buffer: flat noise (nV/√Hz) | 877 | 838 | 706 | 712 | 1098 | 1040 |
| vdd, qclk: edge delay (ps/mV) | -0.0244 | -0.0242 | -0.0336 | -0.0336 | -0.018 | -0.0177 |
| vdd, qclk: ripple at fref (mV) | 29 | 29.3 | 21 | 21 | 39.4 | 39.8 |
| vdd, qclk: least ripple in band (mV at MHz) | 29 at 0.01 | 29.3 at 0.01 | 21 at 0.01 | 21 at 0.01 | 39.4 at 0.01 | 39.8 at 0.01 |
| vdd, qclk: flat noise (nV/√Hz) | 2049 | 2070 | 1488 | 1488 | 2786 | 2817 |
| vdd, qdiv: edge delay (ps/mV) | -0.0457 | -0.0454 | -0.0703 | -0.0704 | -0.0301 | -0.0303 |
| vdd, qdiv: ripple at fref (mV) | 15.5 | 15.6 | 10.1 | 10 | 23.5 | 23.3 |
| vdd, qdiv: least ripple in band (mV at MHz) | 15.5 at 0.01 | 15.6 at 0.01 | 10.1 at 0.01 | 10 at 0.01 | 23.5 at 0.01 | 23.3 at 0.01 |
| vdd, qdiv: flat noise (nV/√Hz) | 1095 | 1101 | 712 | 710 | 1658 | 1648 |
| vdd, every path at once: ripple at fref (mV) | 0.516 | 0.538 | 0.474 | 0.456 | 0.718 | 0.721 |
| vdd, every path at once: least ripple in band (µV at MHz) | 91.3 at 3.28 | 48.7 at 2.36 | 100 at 3.52 | 39.3 at 2.16 | 240 at 4.11 | 117 at 2.79 |
| vdd, every path at once: flat noise (nV/√Hz) | 18.9 | 13.6 | 18.1 | 10.1 | 47.6 | 33.9 |

The ring on vddr pushes 15.9 to 20.6 MHz/mV alone. The noise bench's ring
readings step vddr, the band inputs and the loads together and read 15.7 to
19.9 MHz/mV, because the band inputs push the other way (−0.8 to −3.2
MHz/mV), so the vddr figures were read from that sum before, and were about
10% loose.

## 5. Band drivers on vddr

The band drivers (each band bit through an inverter pair on vddr) were
merged after the runs of section 4. With them the noise bench ran through at
ss only (commit 4f61e9b, `signoff sim signoff/mazclk.toml noise --corner ss`
on 2026-12-23, same run folder). It stopped before the supply decks at tt,
where the kicks on vring of the low ring reading (band 7, channel 4, 0.201 V)
differed by 12.1% between their signs, and at ff, where those of the mid
reading differed by 11.1%, both above the ISF reading's 10% limit for a
linear kick.

At ss every path outside the ring agrees with section 4 within 1%. The ring
paths move as the table below gives.

| Figure at ss, drivers on vddr | channel 2 | worst |
|---|---|---|
| vddr alone: pushing (MHz/mV) | 17.4 | 15.7 |
| vddr alone: ripple at fref (mV) | 0.479 | 0.533 |
| vddr alone: least ripple in band (µV at MHz) | 13.3 at 3.53 | 8.34 at 2.16 |
| vddr alone: flat noise (nV/√Hz) | 2.47 | 2.19 |
| vdd into the ring: pushing (MHz/mV) | −0.0107 | −0.0097 |
| vdd into the ring: least ripple in band (mV at MHz) | 21.6 at 3.53 | 13.5 at 2.16 |
| vdd into the ring: flat noise (µV/√Hz) | 4.01 | 3.55 |
| every vdd path at once: ripple at fref (mV) | 0.538 | 0.554 |
| every vdd path at once: least ripple in band (mV at MHz) | 1.15 at 3.03 | 1.07 at 1.75 |
| every vdd path at once: flat noise (nV/√Hz) | 154 | 178 |

At tt and ff the ring deck was run alone on the vco with the drivers (its
netlist with each corner's header, at the lock points of section 4), which
the bench does not repeat. It gives the two pushing figures that set the
ring paths.

| Point, drivers on vddr, ring deck alone | vdd into the ring (MHz/mV) | vddr alone (MHz/mV) |
|---|---|---|
| tt, channel 2 (band 7, 0.312 V) | −0.0125 | 18.61 |
| tt, worst (band 7, 0.201 V) | −0.0120 | 17.28 |
| ff, channel 2 (band 14, 0.346 V) | −0.0083 | 17.51 |
| ff, worst (band 15, 0.228 V) | −0.0098 | 14.98 |

vdd then reaches the ring at about −0.01 MHz/mV, near the deck's resolution
of 8 kHz/mV, against −0.8 to −3.2 MHz/mV with the bits at the switch gates.
vddr alone then carries the band gates too and pushes 15.0 to 18.6 MHz/mV,
about the sum of the two paths before, so the vddr figures are about 10%
looser. At ss and ff the two windows of the small vdd shift differed by up to
10 ppm of the ring frequency, which is why the deck's floor is 20 ppm.

## 6. Reading the figures

With the band bits at the switch gates, vdd into the ring is the tightest
vdd path by an order of magnitude (41 to 265 µV in band against 2.1 to 5.0 mV
for the dividers) and sets vdd_all. With the band drivers on vddr its pushing
falls by 95 to 330 times (13.5 to 21.6 mV in band at ss), and the dividers
set the in-band figure of vdd again. On vddr the
worst point allows 6.4 to 7.2 µV in band against 9.6 to 11.9 µV at channel
2, because the loop's peaking sits lower there (2.2 to 2.8 MHz against 3.3
to 4.1 MHz), where a frequency error turns into more phase.

The pump and bias allow 20 to 60 mV in band but only about 1 mV near fref,
where the reset pulse takes the supply's current through the pump's current
sources into the filter. Ripple that is itself a harmonic of fref is folded
to a static phase offset and adds no jitter. The ladder allows about 19 mV or
more everywhere. The detector allows 50 mV or more, because its two paths move
nearly together, while a reference buffer of two INVx2 on vdd allows 10 to
22 mV. Past the loop the output buffer, qclk and qdiv allow 10 to 40 mV, and
on the quarter-rate outputs their three delays add.

## 7. CPU

The bench prints the CPU of the supply decks as vdd_cpu_s, which is part of
the whole bench's cpu_s.

| Deck, CPU s | tt | ss | ff |
|---|---|---|---|
| supply_ac, both points | 4.2 | 4.0 | 4.8 |
| supply_ring, both points | 20.4 | 18.7 | 20.8 |
| supply_divider, both points | 41.8 | 41.0 | 44.8 |
| supply_output, both points | 110.5 | 97.9 | 111.0 |
| supply_detector | 11.4 | 10.7 | 10.6 |
| vdd_cpu_s, every supply deck | 188 | 172 | 192 |
| Whole noise bench, cpu_s | 875 | 815 | 918 |

The two output decks take more than half of it. The ss run with the band
drivers took 190 s in its supply decks and 1042 s in all. The supply decks at
channel 2 alone took 44 to 48 s a corner before, so the worst point and the
new paths add 128 to 144 s a corner.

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
