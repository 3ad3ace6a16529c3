# Channel and band sweeps

The CI benches take the loop at channel 2 (7.5 GHz) alone. Two command
benches of `bench/sweeps.toml` take every channel and every band at tt, ss and
ff, outside CI: `sweep_channels` (bench/sweep_channels.tcl) and
`sweep_bands` (bench/sweep_bands.tcl). Their tables, with every failure and
its reason, are doc/sweeps/channels.md and doc/sweeps/bands.md, written from
the run folders by `python -m mazclk.sweep report`. The figures below are
from the runs named on the first line of each table:

```
make sweep-channels
make sweep-bands
```

which run `signoff sim bench/sweeps.toml sweep_channels --corner tt,ss,ff -j 3`
and the same for sweep_bands, then write the tables. The runs recorded are
those of commit f348e83 (the 12-unit trim base, the released bias start-up
and the coupled output buffer), made side by side on one machine.

Channel figures are model (behavioural loop with the controller, and the
linear loop) on schematic block runs; band tuning figures are schematic and
band margins are model on schematic block runs.

## 1. Results

No simulation failed, no channel raised cal_fail, and every channel locked
from reset within the 3 µs stretch row and kept its margin above the 55°
row. The worst figures at each corner are given in the table below.

| Corner | Slowest cold lock (µs) | Least margin over channels (deg) | Least margin over bands (deg) | Bands whose trim clamps |
|---|---|---|---|---|
| tt | 2.549, channel 1 | 61.2, channel 3 | 62.6, band 2 | none |
| ss | 2.645, channel 4 | 58.0, channel 4 | 58.6, band 1 | 11 to 15, at code 31 |
| ff | 2.461, channel 4 | 61.7, channel 0 | 62.2, band 12 | none |

The bands whose code clamps carry no channel at their corner. At ss the
trim law asks 33 to 46 of bands 11 to 15, and they still hold a margin of
60.9° or more. The former 16-unit base clamped bands 12 to 15 at ss and
bands 0 to 8 at ff (asking −1 or −2); with the 12-unit base no band clamps
at ff, and band 11 at ss joins the clamped ones, because code 31 now gives 43
units instead of 47 (trim-base-cold.md).

The channel sweep was run again on the sources of commit 82e6e55, with the
pump gain measured into the real filter (cp-switch-node-charge.md) and the
behavioural filter's R1 at its corner's value (osdi-model-card.md). Its worst
figures are given in the table below, with those of the band sweep run
again on the sources of commit 13d4877 on the same gain. The trim clamps at
the same bands as before.

| Corner | Slowest cold lock (µs) | Least margin over channels (deg) | Least margin over bands (deg) |
|---|---|---|---|
| tt | 2.573, channel 1 | 63.8, channel 3 | 64.6, band 2 |
| ss | 2.757, channel 4 | 61.9, channel 4 | 62.4, band 1 |
| ff | 2.385, channel 4 | 62.9, channel 1 | 62.8, band 6 |

## 2. Controller against prediction

Band search and the trim law on the fitted ring predict the controller's band
and trim code for 13 of the 15 channels in the run of f348e83 and 12 in the
run of 82e6e55. The departures are listed below, with the margins of the
later run.

| Corner | Channel | Band, controller (predicted) | Trim, controller (predicted) | Margin (deg) |
|---|---|---|---|---|
| ss | 1 | 3 (2) | 14 (13) | 65.6 |
| ss | 2 | 2 (2) | 14 (15) | 63.1 |
| ff | 3 | 13 (13) | 8 (7) | 63.1 |

A count window's phase against cal_clk moves a count by one
(logic-bench.md, section 4), and a count near a floor boundary then moves the
code or the kept band. At ss the controller kept band 3 for channel 1 where
the prediction keeps band 2, and channel 1 then locks at 0.244 V, low on
band 3, with a margin of 65.6° (63.5° before). The pm bench judges the phase_margin row at
the predicted band and code.

## 3. Channel 2 against the CI benches

Channel 2 of the sweeps was compared with the model and pm benches on the
same sources only for the first runs, made before the 12-unit trim base
(`signoff sim signoff/mazclk.toml model --corner tt,ss,ff -j 1` and `pm`
likewise). The table gives that comparison. The later runs were not compared.

| Corner | Band, trim: sweep / model bench | Cold lock (µs): sweep / model bench | Margin (deg): channel sweep / bands sweep / pm bench |
|---|---|---|---|
| tt | 7, 3 / 7, 3 | 2.509 / 2.509 | 63.8 / 63.9 / 63.9 |
| ss | 2, 12 / 2, 12 | 2.625 / 2.625 | 58.4 / 59.9 / 59.1 |
| ff | 14, 3 / 14, 3 | 2.361 / 2.361 | 62.7 / 62.7 / 62.7 |

The cold lock agreed exactly, since the channel sweep's window ends where
the model bench's first write falls, and the margins at tt and ff within
0.1°. At ss they followed the trim code: the channel sweep took the
controller's 12, the pm bench the law's 11 and the bands sweep the law's 10.

## 4. CPU time

The CPU time of each run, from its own cpu_s, is given in the table below
(minutes). The two sweeps ran at the same time on eight cores, three corners
each, so each run shared the machine with five others.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| sweep_channels | 19.4 | 19.5 | 19.4 | 58.3 |
| sweep_bands | 11.3 | 15.4 | 11.7 | 38.4 |

The channel sweep's fit takes about 5 minutes a corner, as the model
bench's, and each cold lock of 3.6 µs 1.5 to 2.6 minutes. The band sweep
reads 128 ring points in one run, its detector run takes under a minute, and
the 50 or so Python calls of band search, the trim law and the linear model
about one more. The former runs, made one corner at a time, took 50.0 and
32.7 minutes.

## 5. Bench fix

The first version of sweep_bands judged the trim reach of a band that
carries no channel against the count of N · fref, which such a band never
aims at, so every such band showed trim_ok 0 in a scratch run at tt
(schematic ring). A band with no channel is judged at its own vcal_mid
frequency, whose count always lies between its vcal_lo and vcal_hi counts,
so only the clamp of its code is judged now.
