# vco: band drivers on vddr

## 1. Design

Each band bit of the vco cell passes two rvt inverters on vddr before it
reaches the gates of its band switches and plate-bias devices, so the
controller's outputs on vdd see only the first inverter's gate and vdd
reaches the ring only through its loads. The polarity at the ports is as
before: a band bit at 1 turns the three switches of that weight on and holds
their plates at vss, and a bit at 0 turns them off and lets the plate-bias
devices hold the plates at vring. The ports and `vco.sym` are unchanged, and
the devices of the ring (N1 to N34) keep their names.

The driver devices are given in the table below. The second stage is sized
with the gate load that it drives, three switches of 30 fins a unit and three
plate-bias devices of 5 fins, so every bit sees 23 to 26 fins of load for
each fin of its driver.

| Bit | First stage, P and N (fins) | Second stage, P and N (fins) | Gate load (switch and plate-bias fins) | Devices |
|---|---|---|---|---|
| 0 | 2 | 4 | 90 and 15 | N35 to N38 |
| 1 | 2 | 8 | 180 and 15 | N39 to N42 |
| 2 | 2 | 16 | 360 and 15 | N43 to N46 |
| 3 | 4 | 32 | 720 and 15 | N47 to N50 |

Every driver device is rvt at l = 20 nm, like the switches, to keep the
leakage of the off devices low. The nodes inside the cell are given in the
table below, and each carries the cell's wire load (C35 to C42). In the top
level and in every bench the cell is the instance xvco, so the nodes are
read as xvco.band3_gate and so on.

| Node | Function |
|---|---|
| band0 to band3 | ports, the controller's levels on vdd, gates of the first stage only |
| band0b to band3b | first-stage outputs on vddr, inverted bits |
| band0_gate to band3_gate | second-stage outputs on vddr, gates of the band switches (N9 to N20) and of the plate-bias devices (N23 to N34) |

## 2. Fault

Before the drivers the band ports were the switch gates themselves. The vdd
level of a high bit set the on resistance of the switches and hence how much
of each band capacitor the ring saw, so the controller's supply moved the
ring's frequency. Scratch decks (section 5) read the old cell's gate path as
-0.78 MHz/mV at ff on code 15 and -1.96 MHz/mV at tt on code 7, both at
vctrl 0.325 V. The higher frequency at a lower gate level gives the negative
sign. The estimate in the design review of the scaled core (item V1) was
1.1 MHz/mV at ff on code 15, and the path is larger at tt on code 7 than at
that corner.

## 3. Sizing

The drivers were sized with one-off scratch decks that no bench repeats.
Each holds the vco cell with the loads of the oscillator bench, at vctrl
0.325 V, and switches all four bits together with a 20 ps edge 4 ns after a
uic start. The plate settling is the time after the change until every later
period stays within the stated error of the settled period (the mean of the
last ten periods of a 16 ns run). The old cell took the edge straight from
the source, and the new one through its drivers. The settling is given in the
table below. Code 15 to 0 turns every plate off, so the plate-bias devices
must lift the plates to vring, and code 0 to 15 turns every switch on.

| Corner | Change | Old to 0.05% (ns) | New to 0.05% (ns) | Old to 0.01% (ns) | New to 0.01% (ns) | Switch gate edge, new, 10 to 90% (ps) |
|---|---|---|---|---|---|---|
| tt | 15 to 0 | 3.08 | 3.01 | 4.27 | 4.29 | 26 |
| tt | 0 to 15 | 0.45 | 0.39 | 0.45 | 0.60 | 45 |
| ss | 15 to 0 | 5.16 | 5.31 | 7.24 | 7.28 | 33 |
| ss | 0 to 15 | 0.89 | 0.79 | 0.89 | 0.79 | 58 |
| ff | 15 to 0 | 1.83 | 1.77 | 2.58 | 2.60 | 20 |
| ff | 0 to 15 | 0.23 | 0.33 | 0.23 | 0.33 | 36 |

The settling is read one period at a time, so a difference of one or two
periods (0.07 to 0.35 ns) is within its resolution. The plates therefore
settle as they did, because the slowest part is the plate-bias devices
lifting the off plates to vring with a time constant near 0.7 ns, and the
drivers add a gate edge of 20 to 60 ps. At ss the first stage turns within
11 to 21 ps of the input's midpoint and the second stage 22 to 32 ps after
it, on every bit. The settled frequencies of the two cells differ by 0.01 to
0.03%. In the steady state the plates' swing reaches the gates through the
switches' overlap capacitance, and the bit 3 gate moves by 17 to 23 mV peak
to peak while low and 6 to 11 mV while high, which neither turns an off
switch on nor moves an on switch's resistance by a visible amount.

The oscillator bench now also reads, in its code-15 run from uic, when the
last switch gate reaches 90% of the supply (bench line "band drivers lift
every switch gate").

## 4. Oscillator bench before and after

Every run below is `signoff sim signoff/mazclk.toml vco --corner CORNER` on
the schematic, one corner a run, with its own `--out` folder. The runs
before used the cell of commit ff071ee, without drivers, from a copy of that
commit under build/work/before-tree, and the runs after used the cell of
commit e370ecd (whose netlist later commits leave unchanged) with the bench
of commit b0a4bd8. The folders are
build/work/vco-before (tt), build/work/vco-before-ss, build/work/vco-before-ff,
build/work/vco-after-tt, build/work/vco-after-ss and build/work/vco-after-ff,
which `make clean` deletes. The figures are given in the table below, all from
the schematic. |Kvco| is the bench's chord from 0.20 to 0.45 V over the 16
bands, and the band-search code is that which the bench's search picks for
7.5 GHz at 0.325 V.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band_high_ghz (row, at least 8.0) | 12.384 | 12.387 | 9.107 | 9.109 | 15.255 | 15.259 |
| band_low_ghz (row, at most 7.0) | 4.2224 | 4.2228 | 2.6324 | 2.6327 | 6.5426 | 6.5431 |
| overlap_min (row, at least 1/3) | 0.5911 | 0.5899 | 0.5084 | 0.5078 | 0.6347 | 0.6339 |
| fine_min_pct | 13.75 | 13.75 | 12.52 | 12.52 | 12.73 | 12.73 |
| \|Kvco\| over the bands (GHz/V) | 3.66 to 6.77 | 3.66 to 6.77 | 2.05 to 4.75 | 2.05 to 4.75 | 5.16 to 7.53 | 5.16 to 7.52 |
| Band-search code, GHz at 0.325 V | 7, 7.4252 | 7, 7.4257 | 2, 7.5637 | 2, 7.5632 | 14, 7.6317 | 14, 7.6324 |
| pushing_mhz_per_mv at that code | 20.86 | 18.89 | 19.61 | 17.46 | 17.98 | 17.15 |
| Worst window difference (%) | 0.0137 | 0.0138 | 0.0101 | 0.0067 | 0.0025 | 0.0067 |
| Wait after the start (ns) | 3 | 3 | 6 | 6 | 3 | 3 |
| Switch gates at 90%, code 15 (ps) | | 39.5 | | 52.1 | | 33.3 |
| Rail current over the bands (mA) | 6.45 to 6.52 | 6.45 to 6.52 | 4.10 to 4.17 | 4.10 to 4.17 | 9.78 to 9.88 | 9.78 to 9.88 |

Every row of the bench is met at every corner. The band plan, the overlap,
the fine range and Kvco moved by less than 0.1%. The bands were read after
the same waits as before, and at ss code 0 at 0.20 V was run again with
doubled waits (550 ppm at 3 ns, against 536 ppm before), as it was before.
The worst window difference at ff rose from 0.0025% to 0.0067%, inside the
bench's 0.02%.

The pushing figure fell by 2.0 MHz/mV at tt, 2.2 at ss and 0.8 at ff,
which is no fault of the drivers. The bench steps the supply of the vco cell
by ±10 mV while its band sources stay at the nominal level. Before, the switch gates stayed
at that level, and now the drivers on vddr move them with the step, so the
gate path of section 2, which has the opposite sign, is now part of the
ring's pushing on vddr. A scratch deck of the old cell at tt on code 7 read
20.81 MHz/mV on vddr with the gates held and -1.96 MHz/mV on the gates
alone, which add to the 18.89 MHz/mV that the bench reads after the change.

Two other benches that hold the vco cell were run at tt on the new cell
(`signoff sim signoff/mazclk.toml BENCH --corner tt`, folders
build/work/pm-after-tt and build/work/qdiv-after-tt). pm gave a least margin
of 63.68°, as in the last CI run (63.7°). qdiv, run again on the cell
without drivers for comparison (build/work/qdiv-before-tt), met both rows
before and after. Its quadrature error moved from 0.089 to 0.165 ps at
7.0 GHz and from 0.224 to 0.151 ps at 8.0 GHz, and its duty error stayed at
0.52 and 0.60%, with the same bands and the lock vctrl within 0.3 mV. The
loop, model, noise, outbuf (except at the crossings), qdiv_mismatch and
sweep benches were not run with the new cell.

## 5. Sensitivity of the driver path

The driver path was read at ff on code 15, where every bit is high, with
vctrl at 0.325 V and the loads of the oscillator bench, in one-off scratch
decks that no bench repeats. The four band ports were tied to one source
(the controller's output level) and vddr and vdd of the cell to the
nominal 0.735 V.

- Transfer to the switch gates: `.op` at an input level of 0.725 and 0.745 V,
  then `.ac` from 1 kHz to 20 GHz (10 points a decade) at 0.735 V with the
  source as the input, at 0 °C and again with `option temp=105`. Between the
  two operating points band3_gate moved by 2.8e-9 of the input's change at
  0 °C and 1.5e-8 at 105 °C, which is the accuracy of an operating point
  rather than a gain. The `.ac` gain from the input to band3_gate was 1.1e-12
  up to 100 kHz, 6.0e-11 at 4.5 MHz, 2.9e-8 at 100 MHz (5.8e-8 at 105 °C) and
  1.5e-4 at 7.9 GHz, rising with the overlap capacitance of the drivers, and
  at most 7.1e-4 on any bit up to 20 GHz (105 °C). band3b moved by 1.1e-6 of
  the input statically (1.7e-4 at 105 °C), and the input drew 5 to 12 pA.
- Ring: two transients of 12 ns at a 1 ps step, the input level 10 mV
  below vdd for 6 ns and 10 mV above it after a 100 ps step, each level read
  over its last 3 ns, whose halves agreed within 3 ppm. The old cell, whose
  band ports are the gates, moved from 7.36270 to 7.34719 GHz
  (-0.78 MHz/mV). The new cell moved from 7.35528 to 7.35530 GHz
  (+0.0011 MHz/mV), inside the 3 ppm (22 kHz) to which a window is read.

The driver path therefore moves the ring by the old gate path's
0.78 MHz/mV times the gain to the gates: below 1.2e-8 MHz/mV (0.012 Hz/mV)
statically, at most 4.5e-8 MHz/mV (0.045 Hz/mV) up to 100 MHz, and at most
0.6 kHz/mV anywhere up to 20 GHz. The transient bounds it at 0.002 MHz/mV
directly. For comparison the same decks read 16.5 MHz/mV on vddr at this
point with the drivers in place. The supply figures of the noise bench can
take the band ports (band0 to band3 at the top) as the driver inputs and
band0_gate to band3_gate as their outputs.

The noise bench gives every device of the vco cell its terminal voltages by
node name, from the band levels and the recorded ring nodes. The switch and
plate-bias gates are now band0_gate to band3_gate, so that bench needs their
levels too (each equal to its bit's level, with vddr at vdd) before it can
run on this cell. It was not changed and not run with the new cell.

## 6. CPU time

The CPU time of each run is given below, as the user and system time of the
whole command taken by `time`. Other jobs shared the machine.

| Run | CPU (min) |
|---|---|
| vco bench, tt before | 1.91 |
| vco bench, ss before | 2.48 |
| vco bench, ff before | 2.38 |
| vco bench, tt after, first try (voided by a deck error, section 7) | 2.44 |
| vco bench, tt after | 2.48 |
| vco bench, ss after | 3.22 |
| vco bench, ff after | 2.73 |
| Sizing decks, 12 band changes at three corners, and the edge decks at ss | about 3.5 |
| Sensitivity decks, transients and `.op` with `.ac` | about 1.5 |
| `make crossings`, every block's shortest bench at four crossings (range-crossings.md, section 7) | 46.3 |
| vco bench at the four crossings, cell without drivers | 9.1 |
| pm bench, tt after (its own cpu_s) | 2.48 |
| qdiv bench, tt after | 2.22 |
| qdiv bench, tt before | 2.02 |

## 7. Failure on the way

The first form of the bench's new reading took the earliest and latest gate
times with min() and max(), which ngspice does not have, and the run was
voided with "no such function as min". It now uses vecmin() and vecmax().
