# pm bench: phase margin after trim

## 1. Design

The pm bench (`bench/pm.tcl`, a command bench of `signoff/mazclk.toml`) gives
the least phase margin of the linear loop over every channel, each on the band
that band search picks for it and at the trim code that the trim law gives.
Every loop parameter comes from block runs that the bench makes itself at its
corner on the schematic netlist (`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`),
through the library `bench/blocks.tcl`. The margin itself is the linear model
(`phase_margin_deg` of `model/mazclk/loop.py`), with the full filter network
and the Tref/2 sampling delay.

The steps are these:

1. The filter is read from the lpf subcircuit of the corner's netlist. Each
   element is matched by its nodes, its value expression is evaluated with
   rscale, cscale and the subcircuit's parameter defaults, and the wire
   capacitors are added to the node they load (C2, C1 and C3). Any element
   outside that network, or any unread token, fails the bench.
2. The calibration ladder (vcal_lo, vcal_mid and vcal_hi, 10/28, 13/28 and
   16/28 of the ladder's top) is read from the idle operating point of the
   pump and its bias at the corner.
3. Band search is replayed as the controller makes it, on counts predicted
   from the ring at vcal_mid: floor(f·7/(2N)·32/fref) against 112,
   a binary search from code 8 over 4 bits, then the neighbouring code, with
   the nearer count kept. The five channels are searched side by side, so
   each step is one ring run of the codes that any channel still needs.
4. The trim law is applied to 128-cycle counts predicted at vcal_lo
   and vcal_hi of the kept band: code = clamp(round(1045/Δ) − 16, 0,
   31), and calibration fails when 448 lies outside the counts extended
   outward by Δ/3 or when the code leaves 0 to 31. The counts, the search and
   the law are one Python module (`model/mazclk/calib.py`) that the Tcl calls.
5. The lock vctrl of each channel is found from the band's points, and Kvco is
   the slope between two points 30 mV apart that bracket the target.
6. The pump's DC current (mean of up and down) is taken at each channel's
   trim code and lock vctrl.
7. The detector gain is measured at the lock point of channel 2 and applied
   to every channel as a ratio to the DC current.
8. The vco input capacitance is measured at the same point and added to C3.

## 2. Block runs

Every ring frequency is read from the ring loaded as in the loop (outbuf into
one kit INVx8_ASAP7_75t_R and 8 fF on o1, the prescaler on o2). The points of
one band are read in one transient from a uic start with vctrl stepped
through them, each in two windows of 6 periods at the end of its segment,
1 ns after the start or 0.5 ns after its step, and the run fails unless the
two windows agree within 0.05% (model-fit.md, section 3). All points of a
step run in one ngspice process. The maximum step is 2 ps, which reads the ring
0.05% slower than a 1 ps step at 7.3 GHz (the vco bench steps 1 ps, the lock
run of the loop 2.5 ps).

The runs and what each gives are listed below.

| Run | Deck | Gives |
|---|---|---|
| ladder | one pump DC point | vcal_lo, vcal_mid, vcal_hi |
| search0 to search3 | ring points at vcal_mid | the band of each channel and its 32-cycle count |
| trim | ring points at vcal_lo and vcal_hi of each kept band | 128-cycle counts, trim code, range check |
| slope0 | two ring points per channel, 30 mV apart, around the lock vctrl | lock vctrl and Kvco |
| pump | DC operating points at each code and vctrl, idle, up and down | pump current |
| pump_state, detector_state, detector | one pump DC point; one copy's start; seven copies of pfd, cp and cpbias with fb 0, ±5, ±10 and ±20 ps after ref | detector gain, offset charge, reset overlap |
| input | the ring with a 5 mV step of vctrl | input capacitance |

In the detector run each copy is driven through two kit INVx2_ASAP7_75t_R
inverters on ref and on fb from pulse sources with 20 ps edges, and its pump
output is held at the lock vctrl by its own source, whose current is
integrated over the last of two reference cycles. Every node of every copy
starts where one copy stands after its own initial operating point, with the
pump at its idle point and the detector reset (model-fit.md, section 4). The
detector gain is the
least-squares slope of that charge against the offset, divided by the DC
current at the same code (1 for an ideal pump). The maximum step is 5 ps, because
at 10 and 20 ps the run stopped with a time step too small at the first
reference edge, inside the kit inverter.

The input capacitance is the charge that a 5 mV step of vctrl draws from its
source, from the last ring edge before the step over 12 whole ring cycles,
less the leakage measured over the 12 cycles before the step.

## 3. Results

The figures at ss and ff in this section are from `signoff sim
signoff/mazclk.toml pm --corner ss` and `--corner ff` on the current sources,
with band search and trim predicted at the measured ladder. The tt figures
are from the earlier run of the bench with the forced levels taken as 0.25,
0.325 and 0.40 V. At tt the ladder reads 0.2498, 0.3248 and 0.3997 V, and
the model bench's block runs at tt kept band 7 and trim 3 for channel 2 as
before. All are block runs on the schematic with margins from the linear
model. The least margin at each corner is given in the table below.

| Corner | pm_min_deg | Channel | Band | Limit |
|---|---|---|---|---|
| tt | 62.1 | 1 | 7 | ≥ 55 |
| ss | 57.2 | 1 | 2 | ≥ 55 |
| ff | 62.4 | 0 | 15 | ≥ 55 |

The margin of every channel, with its calibration and loop parameters, is
given in the next table. Icp is the DC current times the detector gain.

| Corner | Channel | Band | Count 32 at vcal_mid | Counts 128 at vcal_lo / vcal_hi | Trim | Lock vctrl (V) | Kvco (GHz/V) | Icp (uA) | Crossover (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 8 | 111 | 470 / 415 | 3 | 0.3213 | -5.833 | 32.00 | 8.85 | 63.1 |
| tt | 1 | 7 | 114 | 480 / 424 | 3 | 0.3455 | -6.577 | 32.08 | 9.61 | 62.1 |
| tt | 2 | 7 | 110 | 464 / 410 | 3 | 0.3047 | -5.563 | 31.94 | 7.91 | 64.1 |
| tt | 3 | 6 | 113 | 479 / 424 | 3 | 0.3447 | -6.950 | 32.08 | 9.51 | 62.2 |
| tt | 4 | 6 | 110 | 464 / 411 | 4 | 0.3062 | -5.929 | 33.62 | 8.30 | 63.7 |
| ss | 0 | 3 | 111 | 465 / 423 | 9 | 0.3047 | -4.572 | 35.17 | 8.94 | 60.2 |
| ss | 1 | 2 | 116 | 484 / 443 | 9 | 0.3673 | -5.531 | 35.43 | 10.39 | 57.2 |
| ss | 2 | 2 | 112 | 468 / 429 | 11 | 0.3193 | -4.831 | 38.02 | 9.49 | 59.1 |
| ss | 3 | 2 | 109 | 453 / 415 | 12 | 0.2617 | -3.801 | 39.03 | 7.54 | 62.9 |
| ss | 4 | 1 | 113 | 468 / 433 | 14 | 0.3283 | -4.746 | 42.23 | 9.69 | 58.6 |
| ff | 0 | 15 | 115 | 487 / 430 | 2 | 0.3794 | -6.636 | 40.09 | 10.25 | 62.4 |
| ff | 1 | 15 | 111 | 470 / 415 | 3 | 0.3391 | -5.742 | 42.15 | 9.06 | 62.9 |
| ff | 2 | 14 | 112 | 471 / 416 | 3 | 0.3420 | -6.070 | 42.16 | 9.25 | 62.9 |
| ff | 3 | 13 | 113 | 476 / 420 | 3 | 0.3545 | -6.603 | 42.21 | 9.72 | 62.7 |
| ff | 4 | 12 | 114 | 480 / 424 | 3 | 0.3632 | -7.115 | 42.25 | 10.13 | 62.5 |

Against the fixed levels, the ladder lies 12 to 17 mV lower at ss (0.2373,
0.3085 and 0.3797 V) and 12 to 20 mV higher at ff (0.2623, 0.3410 and
0.4197 V), because it scales with the supply. At ss band search then sees a
faster ring, channel 3 moves from band 1 to band 2, and the trim codes rise
by 2 to 4 (6 to 10 before, 9 to 14 now), because the count difference between
vcal_lo and vcal_hi shrinks where the curve is flatter. At ff the ring is
read slower, channel 4 moves from band 13 to band 12, and the codes fall by 1
to 3 (4 to 5 before, 2 to 3 now). The least margin moved from 58.7 to 57.2
degrees at ss and from 61.6 to 62.4 degrees at ff.

The filter read from the netlist, the measured input capacitance and the
detector figures are given below. C3 includes the 0.15 fF wire capacitor on
the out node of lpf, and the bench adds the input capacitance to it.

| Corner | R1 (kΩ) | C1 (pF) | C2 (pF) | R3 (kΩ) | C3 (fF) | cin (fF) | Detector gain | Offset charge (fC) | Reset overlap (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8.60 | 14.60 | 0.300 | 15.0 | 56.15 | 4.27 | 1.126 | -0.030 | 41.7 |
| ss | 10.32 | 17.52 | 0.360 | 18.0 | 67.35 | 3.72 | 1.197 | 0.077 | 57.3 |
| ff | 6.88 | 11.68 | 0.240 | 12.0 | 44.95 | 4.31 | 1.127 | 0.024 | 31.8 |

The detector and pump deliver 13 to 20% more charge per picosecond of offset
than their DC current gives, so the loop gain is that much above the DC
current's. The margin includes it. The lock points sit at 0.26 to 0.38 V,
where the local Kvco is up to 25% above its mean between vcal_lo and vcal_hi
that the trim law sees, so the channels locking highest on their band set the
least margin.

## 4. CPU time

The CPU time of each run at each corner is given in the table below (user and
system time of the bench and its children, from its own log). The tt column
is from the earlier run, before the stepped ring reading and the detector's
start state.

| Run | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ladder | | 0.8 | 0.8 |
| search0 to search3 | 57.8 | 26.4 | 24.0 |
| trim | 54.9 | 21.1 | 29.5 |
| slope0 | 57.6 | 34.8 | 28.1 |
| pump | 11.0 | 9.5 | 10.7 |
| pump_state, detector_state and detector | 111.0 | 62.1 | 43.4 |
| input | 13.4 | 12.4 | 8.4 |
| whole bench | 324 | 184 | 162 |
