# pm bench: every band at every channel in reach

## 1. Design

After a channel write the controller keeps the band while the new target lies
in the band's reach, so a band can carry a channel that band search never
gives it from cold. Such a channel locks near an end of the band's tuning
range, where Kvco departs most from the chord between vcal_lo and vcal_hi that
the trim law read. The pm bench (`bench/pm.tcl`) therefore judges the linear
loop at every band that cold calibration picks, at every channel that a write
can bring onto it, with the trim code that the controller sets on that write.

On a write to divide ratio Nnew the controller scales both 128-cycle counts
of the calibration, which were taken at Ncal (`rtl/mazclk_rescale.sv`),
rounding half up:

    scaled = (count · Ncal + floor(Nnew / 2)) div Nnew

It then applies the trim law to the scaled counts (`rtl/mazclk_trim.sv`). The
band is kept when the scaled counts fall (Δ > 0) and 448 lies in the scaled
reach, and the law's code is then set, clamped to 0 to 31. Otherwise
calibration restarts and the pair is not a lock point. A clamped code does not
restart calibration after a write, unlike a cold calibration, which flags it.
The same rule is `rescale` in `model/mazclk/calib.py`, which the bench calls as
`python -m mazclk.calib rescale NOLD:NNEW:COUNT_LO:COUNT_HI ...`.

The points judged at a corner are these:

1. Every channel 0 to 4 at its cold band and code, as before.
2. For each channel c that cold calibration passes, on its band B with Ncal =
   28 + c, every other channel c' whose scaled counts keep B, at the code of the
   law on the scaled counts, with n = 28 + c'.

A written point whose band, channel and code equal a cold point is the same
loop and is judged once. A channel that cold calibration flags is never
released, so no write starts from it, and the bench still fails on it.

## 2. Block runs

The written pairs use the block runs of the cold points. The lock vctrl and
Kvco of each band and channel that no cold channel shares come from a pair of
ring points 30 mV apart that brackets the target, placed from the band's
points known so far, as for the cold channels. All written pairs of a round
are read in one ring run (reach0, which needed one round at every corner). The
pump current of every cold and written point, at its code and lock vctrl, is
read in one pump run. The input capacitance and the detector gain are read at
the lock point of channel 2, and the detector run now takes the input
capacitance and measures the charge into the real filter. All margins come from
`mazclk.cli pm` in one Python process, because importing the loop model costs
about 3 s of CPU a call.

The bench prints the figures below besides the per-channel figures of the cold
points.

| Figure | Meaning |
|---|---|
| pm_min_deg | least margin over every point, cold and written |
| pm_band, pm_channel | band and channel of that point |
| pm_written | 1 when that point is a written point |
| pm_points | points judged |
| pm_written_points | written points that differ from every cold point |

## 3. Results

The runs are `signoff sim signoff/mazclk.toml pm --corner tt`, `ss` and `ff`
on the schematic, one after the other. Every row of the log gives the band,
channel, code, vlock, Kvco, Icp, crossover and margin of one point. The least
margin at each corner is given in the table below.

| Corner | pm_min_deg | Band | Channel | Point | Points judged | Limit |
|---|---|---|---|---|---|---|
| tt | 63.67 | 6 | 1 | written | 12 | ≥ 55 |
| ss | 60.16 | 2 | 0 | written | 13 | ≥ 55 |
| ff | 57.34 | 15 | 3 | written | 19 | ≥ 55 |

Every point meets the limit at every corner. The detector and pump deliver
0.907 (tt), 0.948 (ss) and 0.874 (ff) of the DC current into the filter,
against the 1.13 to 1.20 of the held output recorded in pm-bench.md.

The points at tt are listed below. "Written from" names the channels whose
calibration a write starts from.

| Band | Channel | Point | Trim | vlock (V) | Kvco (GHz/V) | Icp (uA) | Crossover (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|
| 6 | 1 | written from 3, 4 | 6 | 0.4129 | -7.354 | 24.64 | 8.320 | 63.67 |
| 6 | 2 | written from 3, 4 | 6 | 0.3793 | -7.510 | 24.57 | 8.197 | 63.80 |
| 6 | 3 | cold | 7 | 0.3449 | -6.953 | 25.85 | 7.747 | 64.25 |
| 6 | 4 | cold | 8 | 0.3063 | -5.922 | 27.08 | 6.747 | 65.01 |
| 7 | 0 | written from 1, 2 | 6 | 0.3822 | -7.106 | 24.58 | 8.306 | 63.69 |
| 7 | 1 | cold | 7 | 0.3457 | -6.574 | 25.85 | 7.826 | 64.17 |
| 7 | 2 | cold | 7 | 0.3049 | -5.551 | 25.73 | 6.426 | 65.17 |
| 7 | 3 | written from 1, 2 | 8 | 0.2549 | -4.412 | 26.89 | 5.229 | 65.24 |
| 7 | 4 | written from 1, 2 | 8 | 0.1886 | -3.364 | 26.47 | 3.896 | 63.67 |
| 8 | 0 | cold | 7 | 0.3215 | -5.846 | 25.78 | 7.220 | 64.69 |
| 8 | 1 | written from 0 | 7 | 0.2741 | -4.683 | 25.63 | 5.628 | 65.32 |
| 8 | 2 | written from 0 | 8 | 0.2127 | -3.606 | 26.66 | 4.433 | 64.60 |

The points at ss are listed below. Band 2 at channel 0 is the case of a write
onto the steep end of the band, at 0.41 V and 5.72 GHz/V against the 4.8 GHz/V
of the chord.

| Band | Channel | Point | Trim | vlock (V) | Kvco (GHz/V) | Icp (uA) | Crossover (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | written from 4 | 17 | 0.3770 | -5.439 | 32.48 | 8.876 | 60.31 |
| 1 | 4 | cold | 18 | 0.3284 | -4.742 | 33.41 | 7.782 | 62.42 |
| 2 | 0 | written from 3 | 12 | 0.4119 | -5.724 | 27.01 | 8.621 | 60.82 |
| 2 | 0 | written from 1, 2 | 13 | 0.4119 | -5.724 | 28.12 | 8.950 | 60.16 |
| 2 | 1 | cold | 13 | 0.3674 | -5.536 | 28.03 | 8.370 | 61.31 |
| 2 | 1 | written from 2, 3 | 14 | 0.3674 | -5.536 | 29.13 | 8.678 | 60.71 |
| 2 | 2 | written from 1 | 14 | 0.3194 | -4.827 | 28.98 | 7.354 | 63.19 |
| 2 | 2 | cold | 15 | 0.3194 | -4.827 | 30.07 | 7.616 | 62.72 |
| 2 | 3 | written from 1 | 15 | 0.2618 | -3.798 | 29.78 | 5.829 | 65.52 |
| 2 | 3 | cold | 16 | 0.2618 | -3.798 | 30.87 | 6.031 | 65.26 |
| 2 | 4 | written from 1, 2, 3 | 16 | 0.1866 | -2.867 | 30.07 | 4.368 | 66.67 |
| 3 | 0 | cold | 13 | 0.3049 | -4.580 | 27.82 | 7.186 | 63.48 |
| 3 | 1 | written from 0 | 13 | 0.2442 | -3.594 | 27.49 | 5.461 | 65.94 |

The points at ff are listed below.

| Band | Channel | Point | Trim | vlock (V) | Kvco (GHz/V) | Icp (uA) | Crossover (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|
| 12 | 1 | written from 4 | 5 | 0.4649 | -6.589 | 29.55 | 7.390 | 62.96 |
| 12 | 2 | written from 4 | 5 | 0.4294 | -7.595 | 29.48 | 8.159 | 63.07 |
| 12 | 3 | written from 4 | 6 | 0.3969 | -7.745 | 31.13 | 8.480 | 63.05 |
| 12 | 4 | cold | 7 | 0.3633 | -7.125 | 32.76 | 7.985 | 63.06 |
| 13 | 0 | written from 3 | 5 | 0.4605 | -6.469 | 29.54 | 7.504 | 62.99 |
| 13 | 1 | written from 3 | 5 | 0.4242 | -7.369 | 29.47 | 8.184 | 63.07 |
| 13 | 2 | written from 3 | 6 | 0.3903 | -7.364 | 31.11 | 8.336 | 63.06 |
| 13 | 3 | cold | 7 | 0.3547 | -6.621 | 32.73 | 7.674 | 63.03 |
| 13 | 4 | written from 3 | 7 | 0.3134 | -5.355 | 32.59 | 6.107 | 62.08 |
| 14 | 0 | written from 2 | 6 | 0.4158 | -7.173 | 31.18 | 8.694 | 63.01 |
| 14 | 1 | written from 2 | 6 | 0.3805 | -6.955 | 31.09 | 8.150 | 63.07 |
| 14 | 2 | cold | 7 | 0.3422 | -6.074 | 32.69 | 7.294 | 62.93 |
| 14 | 3 | written from 2 | 8 | 0.2960 | -4.687 | 34.23 | 5.824 | 61.73 |
| 14 | 4 | written from 2 | 8 | 0.2333 | -3.433 | 33.92 | 4.278 | 58.18 |
| 15 | 0 | cold | 6 | 0.3795 | -6.641 | 31.09 | 8.066 | 63.07 |
| 15 | 1 | cold | 7 | 0.3393 | -5.746 | 32.68 | 7.148 | 62.87 |
| 15 | 2 | written from 0 | 7 | 0.2900 | -4.354 | 32.50 | 5.360 | 60.98 |
| 15 | 2 | written from 1 | 8 | 0.2900 | -4.354 | 34.21 | 5.610 | 61.41 |
| 15 | 3 | written from 0, 1 | 8 | 0.2213 | -3.125 | 33.84 | 4.051 | 57.34 |

The steep end sets the least margin at ss, where the crossover rises to 9 MHz.
At ff the flat end sets it instead. There the trim law, reading the chord,
leaves the loop gain low, and the crossover falls to 4 MHz, within about a
factor of two of the filter zero (1.98 MHz at ff).

With the C1 fault of `tests/faults/filter_c1_decade.patch` applied to a copy
and the netlist rebuilt, the bench at ss gave pm_min_deg = 19.8 deg on band 2
at channel 4 (a written point), so phase_margin fails.

## 4. CPU time

The CPU time of each run is given in the table below (from the bench's own
log). Python is the calibration, rescale and margin calls together.

| Run | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ladder | 1.2 | 1.0 | 1.4 |
| search0 to search3 | 32.6 | 38.1 | 36.6 |
| trim | 35.4 | 33.0 | 48.6 |
| slope0 | 56.2 | 52.3 | 58.9 |
| reach0 (written pairs) | 76.1 | 43.7 | 144.3 |
| pump (all points) | 49.6 | 34.9 | 88.6 |
| input | 16.8 | 14.8 | 17.8 |
| pump_state, detector_state and detector | 82.4 | 87.9 | 84.7 |
| Python | 21.8 | 20.0 | 22.4 |
| whole bench | 372 | 326 | 503 |

The bench took 6.2, 5.4 and 8.4 CPU minutes at tt, ss and ff. The written
pairs and their pump points add about 2, 1 and 3.5 minutes. The count of pairs
sets this cost, with 7, 4 and 13 written pairs at tt, ss and ff.

## 5. Repeated writes

The rule of section 1 covers one write from a calibration. The controller as
first built stored the scaled counts and the new divide ratio in place of the
calibration's, so a second write scales counts that were already rounded once.
The rounding of each write then accumulates, and a sequence of writes walks Δ
away from its calibrated value. At ss, for example, writes from channel 2 to
channel 0 and then to channel 4 take band 2 from 468 and 429 to 501 and 460,
then to 438 and 403, and set code 18 at channel 4, where a single write from
channel 2 sets 16.

Over every sequence of writes, the codes that that controller could set
were worked out with `calib.rescale` on the cold counts of section 3. They are
listed in the table below.

| Corner | Codes after one write | Codes after any sequence | Pairs reached only by a sequence |
|---|---|---|---|
| tt | 6 to 8 | 5 to 19 | none |
| ss | 12 to 17 | 0 to 18 | none |
| ff | 5 to 8 | 0 to 18 | band 12 at channel 0, band 15 at channel 4 |

These states are beyond the bench. An estimate from the linear model, with Icp
scaled by (12 + code) from the measured point, puts band 14 at channel 4 at ff
at 54.1 deg with code 3 and at 53.0 deg with code 2, which 33 and 41
chosen writes reach. At every corner two writes are enough to set a code that
no single write sets. The controller now keeps the calibration's own counts
and divide ratio and scales from them on every write (trim-write-counts.md),
so any sequence of writes sets the code of one write from the calibration and
the points of section 3 are all the points there are. The sequences above
were worked out on the first controller and not again.

## 6. Small-signal gain

The bench takes the detector's least-squares slope over -40 to +40 ps, while
a loop in lock works at errors of a few ps, where the chord at ±10 ps is 16,
12 and 23% steeper at tt, ss and ff (loop bench of the CI run of b43c1d2). The
points of section 3 were recomputed with the linear model on that chord
(one-off Python run on the tables above, not a bench): the least margin is
62.2 deg at tt (band 6, channel 1), 58.2 deg at ss (band 2, channel 0) and
59.8 deg at ff (band 15, channel 3), so every point meets 55 deg on either
gain. The bench itself still judges the slope.
