# Channel and band sweeps

The CI benches take the loop at channel 2 (7.5 GHz) alone. Two command
benches of `bench/sweeps.toml` take every channel and every band at tt, ss and
ff, outside CI: `sweep_channels` (bench/sweep_channels.tcl) and
`sweep_bands` (bench/sweep_bands.tcl). Their tables, with every failure and
its reason, are doc/sweeps/channels.md and doc/sweeps/bands.md, written from
the run folders by `python -m mazclk.sweep report`. The figures below are
from the runs named on the first line of each table:

```
signoff sim bench/sweeps.toml sweep_channels --corner tt,ss,ff -j 1 --out build/work/sweeps/channels
signoff sim bench/sweeps.toml sweep_bands --corner tt,ss,ff -j 1 --out build/work/sweeps/bands
```

Channel figures are model (behavioural loop with the controller, and the
linear loop) on schematic block runs; band tuning figures are schematic and
band margins are model on schematic block runs.

## 1. Results

No simulation failed, no channel raised cal_fail, and every channel locked
from reset within the 3 µs stretch row and kept its margin above the 55°
row. The worst figures at each corner are given in the table below.

| Corner | Slowest cold lock (µs) | Least margin over channels (deg) | Least margin over bands (deg) | Bands whose trim clamps |
|---|---|---|---|---|
| tt | 2.565, channel 1 | 61.2, channel 3 | 62.6, band 2 | none |
| ss | 2.673, channel 3 | 56.5, channel 1 | 58.6, band 1 | 12 to 15, at code 31 |
| ff | 2.409, channel 3 | 61.7, channel 0 | 61.9, band 2 | 0 to 8, at code 0 |

The bands whose code clamps carry no channel at their corner. At ss the
trim law asks 32 to 42 of bands 12 to 15, and at ff −1 or −2 of bands 0
to 8. A clamped band still holds a margin of 60.6° or more at ss and 61.9°
or more at ff.

## 2. Controller against prediction

Band search and the trim law on the fitted ring predict the controller's band
and trim code for most channels. The controller's trim code differs by one on
five of the fifteen (four higher, one lower), and its band by one code on
one. The departures are listed below.

| Corner | Channel | Band, controller (predicted) | Trim, controller (predicted) | Margin (deg) |
|---|---|---|---|---|
| tt | 1 | 7 (7) | 2 (3) | 62.5 |
| ss | 1 | 2 (2) | 10 (9) | 56.5 |
| ss | 2 | 2 (2) | 12 (11) | 58.4 |
| ff | 1 | 15 (15) | 4 (3) | 62.6 |
| ff | 4 | 13 (12) | 4 (3) | 63.0 |

A count window's phase against cal_clk moves a count by one
(logic-bench.md, section 4), and a count near a floor boundary then moves the
code or the kept band. The pm bench judges the phase_margin row at the
predicted code, so at ss it reads 57.2° for channel 1 where the controller's
code gives 56.5°, 1.5° above the row.

Channel 2 at ss shows how close the boundary lies. The bands sweep reads
band 2 at vcal_hi (0.3797 V) at 7.18167 GHz, 128-cycle count 428 and code
10, and the pm bench's trim run at 7.18247 GHz, count 429 and code 11; the
count steps at 7.18192 GHz. The two readings differ by 0.011%, within the
ring reading's window agreement of 0.05% (model-fit.md, section 3), and the
controller keeps 12.

## 3. Channel 2 against the CI benches

The model and pm benches were run on the same sources at every corner with
`signoff sim signoff/mazclk.toml model --corner tt,ss,ff -j 1` and `pm`
likewise (each with its own `--out` under build/work/sweeps). The channel 2
row of the channel sweep agrees with them as given below.

| Corner | Band, trim: sweep / model bench | Cold lock (µs): sweep / model bench | Margin (deg): channel sweep / bands sweep / pm bench |
|---|---|---|---|
| tt | 7, 3 / 7, 3 | 2.509 / 2.509 | 63.8 / 63.9 / 63.9 |
| ss | 2, 12 / 2, 12 | 2.625 / 2.625 | 58.4 / 59.9 / 59.1 |
| ff | 14, 3 / 14, 3 | 2.361 / 2.361 | 62.7 / 62.7 / 62.7 |

The cold lock agrees exactly, since the channel sweep's window ends where
the model bench's first write falls. The margins at tt and ff agree within
0.1°. At ss they follow the trim code: the channel sweep takes the
controller's 12, the pm bench the law's 11 and the bands sweep the law's 10
(section 2). The channel sweep also centres its Kvco points on the
behavioural lock vctrl, about 0.5 mV from the pm bench's.

## 4. CPU time

The CPU time of each run, from its own cpu_s, is given in the table below
(minutes).

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| sweep_channels | 15.8 | 16.1 | 18.1 | 50.0 |
| sweep_bands | 9.8 | 13.7 | 9.2 | 32.7 |

The channel sweep's fit takes 4.7 to 5.8 minutes a corner, as the model
bench's, and each cold lock of 3.6 µs 1.5 to 2.6 minutes. The band sweep
reads 128 ring points in one run (5.3 to 9.4 minutes), its detector run takes
under a minute, and the 50 or so Python calls of band search, the trim law
and the linear model about one more.

## 5. Bench fix

The first version of sweep_bands judged the trim reach of a band that
carries no channel against the count of N · fref, which such a band never
aims at, so every such band showed trim_ok 0 in a scratch run at tt
(schematic ring). A band with no channel is judged at its own vcal_mid
frequency, whose count always lies between its vcal_lo and vcal_hi counts,
so only the clamp of its code is judged now.
