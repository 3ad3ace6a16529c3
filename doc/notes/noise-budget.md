# Noise budget

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter of the locked loop is an estimate from simulated
sensitivities and device noise, made by the noise bench (bench/noise.tcl,
model/mazclk/noise.py) at the lock point that calibration sets for channel 2
(7.5 GHz). No noiseless transient is read as random jitter.

## 1. Method

**Ring.** The corner's vco cell runs at the lock band and vctrl with its
oscillator-bench loads (outbuf with 8 fF, the prescaler's input stage), trap
integration and a step ceiling of a two-hundredth of the period. After 5 ns
of settling, o1, o2, o3 and the ring supply vring each receive 30 kicks of
0.5 fC (2 ps triangles), one node after the other in the same transient,
(5 + 1/30) periods apart so that the kicks step through the cycle, and with
alternating signs. Each kick is read as the delay of the first o1 edge after
it, from a line through the edges before it and one through the edges that
follow two periods later, both evaluated at the kick, so a slow drift of the
ring cancels. The two signs give the same curve within 3.9 to 4.8% of its peak
(isf_sign_spread_pct), so the kicks are linear. The same transient holds the
supply 10 mV below and then 10 mV above vdd, and the pushing is read from two
agreeing windows at each level.

**Ring devices.** Every device of the vco cell sits alone with its four
terminals held at their voltages at 30 phases of the settled cycle, and
`.noise` (default sparse solver; the bench fails on KLU, which breaks
`.noise`) gives its drain current noise from 1 kHz to 10 GHz. Each spectrum is
fitted as A/f + B. A device's noise moves charge from its drain to its
source, so it enters with the sensitivity of its source node less that of its
drain node. White noise adds as the cycle mean of g²B, and flicker, slow
against the cycle, through the mean of g√A (the effective sensitivity of
Hajimiri and Lee). The band switches and plate-bias devices are counted at
their ring node, which overstates them, since the plate capacitor passes only
part of their noise. The dummy load on o3 drives no ring node and is left out.

**Pump and bias.** cp and cpbias are held at the lock vctrl at the pump
output and at C1's node, and `.noise` gives the output current noise with
the switches idle and with both on (the reset pulse in lock). A noise current
switched on for a fraction d of the cycle (d = reset width times fref) keeps
its shape times d² at low offsets and folds d(1 − d) of its mean over fref to
the reciprocal of the reset width.

**Filter.** R1 and R3 are ideal resistors (the kit has none), so their noise
is 4kTR at the corner's temperature and scaled value, taken to vctrl through
the filter read from the corner's lpf netlist with the vco input capacitance
measured at the lock point.

**Reference buffer and divider.** These are a stated estimate, not a
simulation: about 14 gates lie on the two paths to the detector, each adding
sqrt(kT/C) over its slope, about 0.07 ps with 1 fF at 105 °C and 20 ps rail to
rail, or 0.26 ps together, taken as 0.3 ps rms of white time noise on every
reference edge.

**Loop.** Every source goes through the linear loop at the corner's band,
trim, measured Kvco and measured detector gain with the sampling delay: the
ring through 1/(1 + G), the pump and the resistors as vctrl noise through the
ring's gain and 1/(1 + G), the edge noise through G/(1 + G). The output time
noise is integrated from 10 kHz to 100 MHz.

## 2. Figures

On the detector's gain into the real filter (cp-switch-node-charge.md) the
loop is slower and its jitter higher. The ss figures below are from the CI
run of commit 13d4877, and those at tt and ff from `signoff sim
signoff/mazclk.toml noise --corner tt,ff` on the same commit.

| Figure | tt | ss | ff |
|---|---|---|---|
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | 1.80 | 1.85 | 1.52 |
| Ring devices (ps) | 1.23 | 1.31 | 0.97 |
| Pump and bias (ps) | 0.37 | 0.38 | 0.32 |
| R1 (ps) | 0.74 | 0.72 | 0.66 |
| R3 (ps) | 1.02 | 1.03 | 0.90 |
| Reference buffer and divider, estimate (ps) | 0.10 | 0.11 | 0.11 |
| Crossover (MHz) | 6.43 | 7.56 | 7.29 |
| Supply pushing at the lock point (MHz/mV) | 18.4 | 17.1 | 17.4 |
| Supply ripple at fref for 1 ps rms (mV) | 0.91 | 0.97 | 0.96 |

The figures below were read on the held output's gain, in runs of
`signoff sim signoff/mazclk.toml noise --corner ss` and `--corner tt,ff` on
commit 356d7eb (doubled wire loads in place). Model
estimate from simulated sensitivities and device noise on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | 1.63 | 1.71 | 1.34 |
| Ring devices (ps) | 1.11 | 1.21 | 0.86 |
| Pump and bias (ps) | 0.33 | 0.35 | 0.27 |
| R1 (ps) | 0.66 | 0.66 | 0.58 |
| R3 (ps) | 0.92 | 0.94 | 0.79 |
| Reference buffer and divider, estimate (ps) | 0.11 | 0.12 | 0.12 |
| Free-running ring at 1 MHz (dBc/Hz) | -82.0 | -81.3 | -83.5 |
| Free-running ring at 10 MHz (dBc/Hz) | -102.9 | -102.0 | -104.3 |
| Flicker corner of the ring (MHz) | 0.25 | 0.20 | 0.23 |
| Crossover (MHz) | 8.07 | 9.39 | 9.62 |
| Supply pushing at the lock point (MHz/mV) | 18.4 | 17.1 | 17.4 |
| Supply ripple at fref for 1 ps rms (mV) | 0.91 | 0.97 | 0.97 |
| Worst supply sinusoid in band for 1 ps rms (µV, at MHz) | 27 at 4.0 | 35 at 5.6 | 34 at 5.2 |
| Flat supply noise for 1 ps rms (nV/√Hz) | 5.0 | 5.5 | 5.8 |

The jitter row (at most 5 ps at ss) is met with 3.3 ps of margin, against the
plan's 1.3 ps. The plan put 0.8 ps on the ring, 0.8 ps on the pump and R1,
and 0.4 ps on R3. The pump and R1 came out at 0.75 ps together, while the ring
and R3 came out higher, and R3 because the measured Kvco of 4.8 to 6.1 GHz/V,
above the plan's 3.5 GHz/V, turns its voltage noise into more phase. At ss the ring's white noise is 61%
from the inverters and 31% from the band switches and plate-bias devices (an
overstatement, as above), and its flicker 66% from the header, whose noise
reaches the ring through vring with a mean sensitivity of nearly all of its
peak.

The supply is the weak side. The ring hangs on its own rail, vddr, through
its header, which pushes 15.0 to 18.6 MHz/mV alone at the lock points, so a
supply sinusoid of 7.3 to 13 µV near the loop's crossover, or flat supply
noise of 2.1 to 2.5 nV/√Hz over the band, has 0.5 ps rms of jitter of its own,
added to the loop's in root sum square (noise bench at channel 2 and at the
worst lock point of every corner, note "Supply figures of vddr and vdd",
section 4). The ring needs a quiet supply of its own (a regulator or heavy
filtering), which the specification does not ask for and which is not part of
this IP. The budget above has no supply term.

The table below is kept from an earlier definition, before the band drivers
and before the figures were read at the worst lock point: each figure there
is the ripple or noise that lets the loop's total rise by 0.5 ps, about 1 ps
of its own, at the channel-2 point, for vddr and for vdd of the pump and
bias, the calibration ladder, the dividers and the output buffer. The figures
on the present definition, for every path, are in supply-vdd-figures.md and
in the datasheet (section 7, Supply). The table is from runs of `signoff sim signoff/mazclk.toml noise --corner X`
for X = tt, ss and ff on 2026-12-22 (working tree of commit 30872f6),
schematic, model estimate from simulated sensitivities.

| Figure | tt | ss | ff |
|---|---|---|---|
| vddr (ring): ripple at fref (mV) | 0.902 | 0.984 | 0.903 |
| vddr (ring): least ripple in band (mV at MHz) | 0.0213 at 3.3 | 0.0274 at 3.53 | 0.0229 at 4.13 |
| vddr (ring): flat noise (nV/√Hz) | 4.5 | 5.07 | 4.75 |
| vdd, pump and bias: ripple at fref (mV) | 1.84 | 1.98 | 2.2 |
| vdd, pump and bias: least ripple in band (mV at MHz) | 54.5 at 42.1 | 42 at 26.5 | 65.2 at 67 |
| vdd, pump and bias: flat noise (nV/√Hz) | 4518 | 3944 | 5103 |
| vdd, ladder: ripple at fref (mV) | 72.7 | 199 | 38.7 |
| vdd, ladder: least ripple in band (mV at MHz) | 144 at 17.8 | 72.7 at 12.6 | 272 at 26.4 |
| vdd, ladder: flat noise (nV/√Hz) | 17955 | 11467 | 27226 |
| vdd, dividers: ripple at fref (mV) | 6.47 | 4.66 | 9.41 |
| vdd, dividers: least ripple in band (mV at MHz) | 6.47 at 2.33 | 4.66 at 2.24 | 9.41 at 3.1 |
| vdd, dividers: flat noise (nV/√Hz) | 1439 | 931 | 2031 |
| vdd, output buffer: ripple at fref (mV) | 25.2 | 21 | 29.8 |
| vdd, output buffer: least ripple in band (mV at MHz) | 25.2 at 0.01 | 21 at 0.01 | 29.8 at 0.01 |
| vdd, output buffer: flat noise (nV/√Hz) | 1783 | 1482 | 2105 |
