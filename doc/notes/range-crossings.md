# Block benches at the crossings of the ranges

The signed-off corners pair the slow process with a hot die and high passives
(ss) and the fast process with a cold die and low passives (ff). The
specification's ranges also allow the other pairings, so the shortest bench of
each block was run once, outside CI, at four crossings. The configuration is
`bench/crossings.toml`, which includes the locked rows and adds the crossings
as corners. Each bench was run with all four crossings in one command:

```
signoff sim bench/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_passive_low,ff_passive_high -j 2
```

for BENCH = vco, cp, outbuf, pfd, divider and pm (cp, outbuf and pfd with
-j 1). Every figure is from the schematic netlist with the detector and pump
at their doubled wire loads (cwire = 0.30 fF), except the phase margin, which
is the linear model on block runs of the same bench.

## 1. Crossings

The four crossings are given in the table below.

| Crossing | Process | vdd (V) | Temperature (°C) | rscale = cscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | 0 | 1.2 |
| ff_hot_low | ff | 0.665 | 105 | 0.8 |
| ss_passive_low | ss | 0.665 | 105 | 0.8 |
| ff_passive_high | ff | 0.735 | 0 | 1.2 |

## 2. Results

Every bench ran to its end and printed its figures at every crossing, except
pm at ff_passive_high, which stopped in a block run (section 3.4). The figures
are given in the table below. A figure with a row is judged by signoff against
the specification's limit. The pfd and divider benches have no row, so their
figures are judged against what the decks check (every edge found, every count
read) and against what the design needs. The reset overlap is compared with
the same bench at the signed-off corners (37.6 ps at ff, 49.7 ps at tt and
69.5 ps at ss, from `signoff sim bench/crossings.toml pfd --corner tt,ss,ff`).
The notes give the divider no frequency need, so the design rule is used:
the prescaler must run at 1.15 times the highest ring frequency that band
search visits, because a missed count during the search selects the wrong
band. That frequency was found in a one-off script that replays the
controller's search (`model/mazclk/calib.py`) on the vco bench's 0.325 V
column at the same crossing, which reads the ring 1 to 2% slower than at
vcal_mid (0.3085 V at 0.665 V).

| Bench | Figure | Limit or need | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high | Status |
|---|---|---|---|---|---|---|---|
| vco | band_high_ghz | ≥ 8.0 | 10.38 | 11.70 | 8.99 | 15.14 | met |
| vco | band_low_ghz | ≤ 7.0 | 2.79 | 5.06 | 3.37 | 5.24 | met |
| vco | overlap_min | ≥ 1/3 | 0.622 | 0.599 | 0.540 | 0.632 | met |
| vco | fine_min_pct, no row | ≥ 12 (band plan) | 16.5 | 12.03 | 12.5 | 12.7 | met |
| cp | mismatch_pct | ≤ 2 | 0.22 | 0.88 | 2.21 | 0.20 | missed at ss_passive_low |
| cp | iup_ua, idn_ua at 0.325 V, no row | | 38.6, 38.7 | 58.1, 58.2 | 57.4, 57.7 | 50.1, 50.2 | |
| outbuf | duty_pct, stretch | 48 to 52 | 44.8 | 48.1 | 49.4 | 47.4 | missed at ss_cold and ff_passive_high |
| outbuf | band_code, frequency_ghz, no row | | 3, 7.71 | 8, 7.52 | 2, 7.56 | 10, 7.89 | |
| pfd | reset_ps, no row | 37.6 to 69.5 at the signed-off corners | 64.9 | 47.2 | 69.5 | 37.6 | within |
| pfd | diff_lag5_ps, diff_lag20_ps, diff_lead20_ps, no row | 5, 20, -20 | 5.44, 20.66, -19.97 | 5.41, 20.54, -20.02 | 5.48, 20.80, -20.10 | 5.35, 20.43, -20.01 | every edge found, widths within 0.8 ps |
| pfd | up_skew_ps, dn_skew_ps, no row | 1.0 to 1.4 at the signed-off corners | 2.10, 2.13 | 1.04, 1.15 | 1.39, 1.42 | 1.01, 1.09 | above at ss_cold |
| divider | n_s0 to n_s4, no row | 28 to 32 | 28 to 32 | 28 to 32 | 28 to 32 | 28 to 32 | every count within 0.005 |
| divider | fmax_ghz, no row | 1.15 × highest search visit | 12 (need 9.65) | 18 (need 10.49) | 12 (need 9.26) | 20, the top step (need 10.32) | met |
| divider | idiv_ua, fdiv_delay_ps, no row | | 48.1, 142.8 | 57.3, 108.7 | 50.4, 155.0 | 62.2, 88.3 | |
| pm | pm_min_deg (model) | ≥ 55 | 57.7 | 61.8 | 62.3 | no figure | met at three, not measured at ff_passive_high |
| pm | trim_ok_ch0 to trim_ok_ch4, no row | every channel passes | channel 0 fails | all pass | all pass | all pass at code 0 | calibration fails on channel 0 at ss_cold |

The pfd and divider contain no passive other than the fixed wire capacitors,
so their figures at ss_passive_low and ff_passive_high equal those at ss and
ff. At the temperature crossings the reset overlap lies inside the span of the
signed-off corners. The skew of the complementary outputs at ss_cold (2.1 ps)
lies above that span, which no row or note bounds.

## 3. What bit

### 3.1 Pump mismatch at ss_passive_low

The pump reference is vcal_mid across a resistor, and vcal_mid is a fixed share
of the supply, so the pump current scales with vdd/rscale. At ss_passive_low it
is 1.5 times that at ss (57.7 µA against 38.8 µA at code 17 and 0.325 V). The
mismatch is worst at the bottom of the range, where the sink (UP) gives 2.2%
less than the source at vctrl = 0.20 V. It falls to 0.88% at 0.25 V and 0.45%
at 0.325 V. A one-off run of the bench's own deck at ss and 105 °C, with the
node voltages printed at 0.20 V, shows the cause. The replica drain (vd) sits
38 mV above the main sink drain (vc = 0.143 V) with the passives at 0.8, and
19 mV above it (vc = 0.161 V) with the passives at 1.2. The error amplifier
that should hold the two drains equal leaves twice the error at the higher
current, so the main sink, nearly in triode with 90 mV across it, carries less
than the replica. The same deck gave 0.93%, 1.33% and 2.21% at rscale = cscale
= 1.2, 1.0 and 0.8.
The lock points at this crossing lie at 0.276 to 0.346 V (pm bench), where
the mismatch is below 0.7%, but the row holds the whole 0.20 to 0.45 V range.

### 3.2 Duty cycle at ss_cold and ff_passive_high

The duty cycle at the serializer load falls with the band capacitance on the
ring and with a cold die. Band search picks code 3 at ss_cold, where the
signed-off ss picks code 1, because the cold ring is faster. One-off runs of
the bench's deck at ss and 0.665 V gave 47.5% at code 1 and 44.8% at code 3 at
0 °C, and 49.3% and 46.1% at 105 °C. The higher code costs 2.7 to 3.2 points,
and the cold die 1.3 to 1.8 points. At ff_passive_high the band capacitors are
1.5 times those of ff. At code 10 the same runs gave 47.4% with the passives
at 1.2 and 50.0% at 0.8, with the peak of o1 at 0.530 V and 0.552 V. The
skewed chain of the buffer has about 0.3 points of margin at tt
(outbuf-duty-cycle.md), which is far less than this spread. The row is a
stretch row and gates nothing.

### 3.3 Trim out of reach at ss_cold

At ss_cold the ring's Kvco at the lock points is 7.1 to 8.7 GHz/V, against
3.8 to 5.5 GHz/V at ss (pm-bench.md), while the trim covers 3.1 to 6 GHz/V.
The pump at code 0 gives 18.8 µA. For channel 0 the trim counts are 491 at
vcal_lo and 423 at vcal_hi, so the difference of 68 asks for code −1, and the
pm log reads:

```
channel 0: counts 491 at 0.2373 V and 423 at 0.3797 V, difference 68, trim code 0, reach 401 to 513, fails
```

The controller sets cal_fail when the code leaves 0 to 31, so channel 0 would
not be released at this crossing. The margin that pm gives for it at the
clamped code 0 is 57.7°. Every other channel passes, at code 0 or 1. A
difference of 67 is the largest that still gives code 0. ff_passive_high is at
the same edge, since all five channels pass at code 0 with differences of 64
to 67.

### 3.4 pm run at ff_passive_high

The bench stopped in its run slope0, which reads the ring on each side of
every channel's lock point. ngspice printed the following line for code 9:

```
doAnalyses: TRAN:  Timestep too small; time = 5.29949e-09, timestep = 2.5e-24: trouble with node "vband0#branch"
```

The abort fell on the stop time of that transient (stop_8 = 5.29949e-09 in
the same log), and the deck measured both points of code 9 and finished
(deck_complete = 1). The bench library (`bench/blocks.tcl`) fails every run
whose log holds that line, so the bench exited 1 and printed no margin. The
ladder, band search and trim had run before it (77 s of CPU). No margin at
this crossing was measured.

## 4. CPU time

The CPU time of each run is given in the table below in minutes. For the decks
it is the time from the start of the run to the last write of its log,
which the run folder's file times give. For pm it is the bench's own cpu_s,
and at ff_passive_high the sum of the block runs before the failure. The whole
set took 1236, 11, 390, 272, 1442 and 578 s of CPU (vco, cp, outbuf, pfd,
divider and pm, user and system time of each command), which the sums below
match within 3%.

| Bench | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high | Sum |
|---|---|---|---|---|---|
| vco | 6.1 | 3.7 | 6.4 | 4.4 | 20.6 |
| cp | 0.05 | 0.05 | 0.05 | 0.05 | 0.2 |
| outbuf | 1.5 | 1.7 | 1.7 | 1.6 | 6.5 |
| pfd | 0.9 | 1.2 | 1.3 | 1.2 | 4.5 |
| divider | 5.5 | 7.0 | 4.9 | 6.8 | 24.1 |
| pm | 2.6 | 3.0 | 2.6 | 1.3, failed | 9.4 |
| Sum | | | | | 65.3 |

## 5. Mends and what stays open

**Pump mismatch.** The replica's regulating device N63 (the replica of the
source switch, driven by the error amplifier that holds the replica drain at
the main sink drain) was halved from 96 to 48 fins. The amplifier's error at
0.20 V fell with it, and the pump bench gave, after the change, 0.21, 0.47,
1.14 and 0.19% at ss_cold, ff_hot_low, ss_passive_low and ff_passive_high
(`signoff sim bench/crossings.toml cp --corner ...`), and 0.21, 0.48 and 0.20%
at tt, ss and ff, with 3.33% worst of 30 seeds at tt (3.31% before). Longer
input devices in the amplifier (l = 200 nm) gave 0.91% at ss_passive_low on
top of it and were not kept, since one device was enough. The case is a row
of `signoff/crossings.toml` (cp_mismatch at ss_passive_low), run in CI.

**pm run.** A ring run that stops on a step too small exactly at its stop
time holds all its data, so bench/blocks.tcl now lets a ring run pass that
line; the ring deck still checks the time reached after every transient and
runs again with a finer step, or fails, when it stopped short. pm then ran at
ff_passive_high and gave a least margin of 54.1° (channel 2, band 10), below
the 55° row. Every channel there trims to code 0, with Kvco of 6.1 to
8.7 GHz/V at the lock points, and the loop gain of channel 2 is 28% above
the typical corner's. The trim law reads Kvco as the chord between vcal_lo and
vcal_hi, which lies under the slope at the lock point at this crossing. The
row is kept in `signoff/crossings.toml` (phase_margin at ff_passive_high)
and listed in `signoff/pending` until the trim law or the filter is reworked.
After the pump change pm gave 57.7, 61.8 and 62.3° at ss_cold, ff_hot_low
and ss_passive_low.

**Trim reach at ss_cold** and **duty cycle at ss_cold and ff_passive_high**
are not mended and are listed in `signoff/pending` (crossing_trim_reach,
crossing_duty_cycle). The first needs a lower base current in the pump's trim
arrays and the matching law in the controller; the second a rework of the
output buffer.

## 6. Later mends

The three cases left open in section 5 were mended afterwards, and every case
that bit is now a row of `signoff/crossings.toml`, run in CI.

| Case | Cause found | Mend | Figure after | Note |
|---|---|---|---|---|
| Margin 54.1° at ff_passive_high | the bias start-up stayed half on there, so Iref and the pump read 16% high | sense device N13 of cpbias from four to eight fins | 57.3° | cp-bias-start-up-release.md |
| Trim code −1 on channel 0 at ss_cold | the pump's base of 16 units was above the 15 units the law asked for | base of 12 units, law offset 12 in the controller and the model | code 3, every channel passes, 58.1° | trim-base-cold.md |
| Duty cycle 44.8% at ss_cold and 47.4% at ff_passive_high | the first stage sliced o1 at a fixed level while the ring's swing moved | o1 AC-coupled into a self-biased first stage | 50.3% and 50.2% | outbuf-duty-crossings.md |

The chord of section 3.3 and 5 is not what set the margin at ff_passive_high.
With the start-up released, the chord still reads the local Kvco up to 15%
low on the channels that lock in the upper half of their band and up to 8%
high on those in the lower half (pm logs at tt, ss_cold and ff_passive_high),
which the margin at every corner and crossing absorbs. The figures after are from
`signoff sim bench/crossings.toml pm --corner ss_cold,ff_passive_high` and
`signoff sim bench/crossings.toml outbuf --corner ...` at the four crossings.
The vco bench ran again at ss_cold and ff_passive_high only to try its new
step and retry (vco-bench-step-by-band.md); the pfd and divider benches were
not run again at the crossings after these mends.

## 7. Run with the band drivers

The whole set was run again with `make crossings` once the vco cell buffered
its band bits on vddr (vco-band-drivers.md), on the netlists of commit
e370ecd and the benches of commit b0a4bd8. The target runs each bench at the
four crossings with -j 4. Every bench ran to its end at every crossing, and
every row of these benches was met. The figures are given in the table below,
all from the schematic except the phase margin (model on block runs of the
same bench). The prescaler need is 1.15 times the highest ring frequency
that band search visits for any channel, replayed with `model/mazclk/calib.py`
on the vco bench's 0.325 V column of the same crossing, as in section 2.

| Bench | Figure | Limit or need | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high | Status |
|---|---|---|---|---|---|---|---|
| vco | band_high_ghz | ≥ 8.0 | 10.51 | 11.82 | 9.10 | 15.28 | met |
| vco | band_low_ghz | ≤ 7.0 | 2.80 | 5.07 | 3.38 | 5.25 | met |
| vco | overlap_min | ≥ 1/3 | 0.613 | 0.585 | 0.522 | 0.622 | met |
| vco | fine_min_pct, no row | ≥ 12 (band plan) | 16.51 | 11.98 | 12.51 | 12.70 | below the plan at ff_hot_low |
| vco | switch gates at 90% at code 15 (ps), no row | | 44.8 | 41.2 | 52.9 | 33.2 | |
| cp | mismatch_pct | ≤ 2 | 0.21 | 0.46 | 1.13 | 0.20 | met |
| cp | mismatch_wide_pct (0.15 to 0.50 V), no row | | 0.32 | 1.94 | 5.57 | 0.20 | |
| outbuf | duty_pct, stretch | 48 to 52 | 49.92 | 49.76 | 49.69 | 49.97 | met |
| outbuf | band_code, frequency_ghz, no row | | 3, 7.78 | 8, 7.57 | 2, 7.64 | 10, 7.93 | |
| pfd | reset_ps, no row | | 65.0 | 47.0 | 69.7 | 37.5 | |
| pfd | diff_lag5_ps, diff_lag20_ps, diff_lead20_ps, no row | 5, 20, -20 | 4.09, 19.57, -21.24 | 4.15, 19.62, -21.23 | 3.74, 19.36, -21.72 | 4.54, 19.89, -20.80 | every edge found |
| pfd | up_skew_ps, dn_skew_ps, no row | | 0.67, 0.45 | -0.20, -0.18 | 0.14, -0.33 | -0.16, -0.04 | |
| divider | n_s0 to n_s4, no row | 28 to 32 | 28 to 32 | 28 to 32 | 28 to 32 | 28 to 32 | every count within 0.005 |
| divider | fmax_ghz, no row | 1.15 × highest search visit | 12 (need 9.75) | 18 (need 10.56) | 12 (need 9.35) | 20, the top step (need 10.39) | met |
| pm | pm_min_deg (model) | ≥ 55 | 62.9 | 57.5 | 60.4 | 61.9 | met |
| pm | trim_ok_ch0 to trim_ok_ch4, no row | every channel passes | all pass | all pass | all pass | all pass | met |

The vco bench's figures at the crossings were also read on the cell without
drivers (commit ff071ee, `signoff sim bench/crossings.toml vco` from a copy
of that commit, -j 2). The rows moved by less than 0.2%: band_high_ghz 10.50,
11.82, 9.10 and 15.28, band_low_ghz 2.80, 5.07, 3.38 and 5.25, and
overlap_min 0.613, 0.585, 0.523 and 0.623 before. fine_min_pct at
ff_hot_low was 11.99 before and 11.98 after, so it lay below the 12% of the
band plan before the drivers, at this crossing only. It has no row. The
pushing figure fell from 26.90, 18.29, 17.80 and 20.47 MHz/mV to 23.43,
17.09, 16.81 and 18.69, because the switch gates now follow vddr
(vco-band-drivers.md, section 4).

The cp mismatch over the wider sweep reaches 5.57% at ss_passive_low, at
0.50 V (4.84% at 0.15 V), and 1.94% at ff_hot_low, at 0.15 V. The row holds
0.20 to 0.45 V only, and the wider figure is printed beside it to set against
the lock points in reach. The pfd widths and skews differ from those of
section 2, which were read before the detector's output drivers were resized
for the scaled pump. They have no row and were not compared with a run at the
signed-off corners.

The CPU time of the whole target was 46.3 minutes (user and system time of
`make crossings`, taken by `time`), in 15.1 minutes of wall time while other
jobs shared the machine. The table gives the time of each run in minutes.
For the decks it is the time from the start of the run to the last write of
its log, which the run folder's file times give, so it is wall time with four
runs at once. For pm it is the bench's own cpu_s. The vco runs on the cell
without drivers took 9.1 CPU minutes more.

| Bench | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high | Sum |
|---|---|---|---|---|---|
| vco | 5.1 | 4.1 | 4.7 | 4.4 | 18.3 |
| cp | 0.03 | 0.03 | 0.03 | 0.05 | 0.1 |
| outbuf | 3.4 | 3.4 | 3.4 | 3.4 | 13.5 |
| pfd | 0.5 | 0.5 | 0.5 | 0.5 | 2.0 |
| divider | 2.7 | 3.6 | 2.6 | 3.6 | 12.5 |
| pm | 2.2 | 2.7 | 2.1 | 2.6 | 9.5 |
| Sum | | | | | 56.0 |

The sum of the runs' wall times is above the CPU time of the command because
each run shared its core with other jobs.

## 8. Run with the tracking DAC, since withdrawn

`make crossings` was run once more on the tree that added the tracking DAC
to the vco (the DAC at its calibration code, 360, commit 67acb5e) and the
window comparators to the top. The DAC was withdrawn afterwards
(track-dac-sizing.md section 6), so the vco is again the one of section 7's
run, and these figures are of the withdrawn build. It ran with nothing else
on the machine besides two benches of one core each (73.8 CPU minutes, 20 minutes wall). Every row was met at every
crossing. vcmp is not among the crossings' cells, so its trip points were
not read at the crossings. The table gives the figures that moved against
section 7's run, schematic except the phase margin (model on schematic block
runs).

| Figure | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|
| band_high (GHz) | 10.53 | 11.88 | 9.08 | 15.52 |
| band_low (GHz) | 2.77 | 5.08 | 3.33 | 5.39 |
| overlap_min | 0.634 | 0.600 | 0.553 | 0.634 |
| fine_min_pct, no row | 17.48 | 12.48 | 13.58 | 12.60 |
| cp_mismatch (%) | 0.21 | 0.46 | 1.13 | 0.20 |
| duty cycle (%) | 49.87 | 49.79 | 49.64 | 49.99 |
| least phase margin (deg) | 60.1 | 57.3 | 59.3 | 58.3 |

The least fine range at ff_hot_low is now above the band plan's 12%
(11.98% before), since the header at the calibration code is 2 to 5%
stronger when cold and the DAC's units shift the ring's temperature drift.
