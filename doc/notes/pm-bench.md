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
2. Band search is replayed as the controller makes it, on counts predicted
   from the ring at vcal_mid (0.325 V): floor(f·7/(2N)·32/fref) against 112,
   a binary search from code 8 over 4 bits, then the neighbouring code, with
   the nearer count kept. The five channels are searched side by side, so
   each step is one ring run of the codes that any channel still needs.
3. The trim law is applied to 128-cycle counts predicted at vcal_lo (0.25 V)
   and vcal_hi (0.40 V) of the kept band: code = clamp(round(1045/Δ) − 16, 0,
   31), and calibration fails when 448 lies outside the counts extended
   outward by Δ/3 or when the code leaves 0 to 31. The counts, the search and
   the law are one Python module (`model/mazclk/calib.py`) that the Tcl calls.
4. The lock vctrl of each channel is found from the band's points, and Kvco is
   the slope between two points 30 mV apart that bracket the target.
5. The pump's DC current (mean of up and down) is taken at each channel's
   trim code and lock vctrl.
6. The detector gain is measured at the lock point of channel 2 and applied
   to every channel as a ratio to the DC current.
7. The vco input capacitance is measured at the same point and added to C3.

## 2. Block runs

Every ring frequency is read from the ring loaded as in the loop (outbuf into
one kit INVx8_ASAP7_75t_R and 8 fF on o1, the prescaler on o2). A point starts
from uic and is read in two windows of 6 periods each at the end of the run,
at least 5 ns after the start, and the run fails unless the two windows agree
within 0.05%. A run too short for both windows is repeated longer, and one
whose windows disagree is repeated at twice the length. All points of a step
run in one ngspice process. The maximum step is 2 ps, which reads the ring
0.05% slower than a 1 ps step at 7.3 GHz (the vco bench steps 1 ps, the lock
run of the loop 2.5 ps).

The runs and what each gives are listed below.

| Run | Deck | Gives |
|---|---|---|
| search0 to search3 | ring points at 0.325 V | the band of each channel and its 32-cycle count |
| trim | ring points at 0.25 and 0.40 V of each kept band | 128-cycle counts, trim code, range check |
| slope0 | two ring points per channel, 30 mV apart, around the lock vctrl | lock vctrl and Kvco |
| pump | DC operating points at each code and vctrl, idle, up and down | pump current |
| pump_state, detector | one pump DC point; seven copies of pfd, cp and cpbias with fb 0, ±5, ±10 and ±20 ps after ref | detector gain, offset charge, reset overlap |
| input | the ring with a 5 mV step of vctrl | input capacitance |

In the detector run each copy is driven through two kit INVx2_ASAP7_75t_R
inverters on ref and on fb from pulse sources with 20 ps edges, and its pump
output is held at the lock vctrl by its own source, whose current is
integrated over the last of two reference cycles. Every copy starts from the
idle operating point of one pump, taken from a separate DC run, with its
detector reset. A DC solution of all seven copies from scratch needed gmin
stepping and 23 s of CPU. The detector gain is the
least-squares slope of that charge against the offset, divided by the DC
current at the same code (1 for an ideal pump). The maximum step is 5 ps, because
at 10 and 20 ps the run stopped with a time step too small at the first
reference edge, inside the kit inverter.

The input capacitance is the charge that a 5 mV step of vctrl draws from its
source, from the last ring edge before the step over 12 whole ring cycles,
less the leakage measured over the 12 cycles before the step.

## 3. Results

All figures in this section are from `signoff sim signoff/mazclk.toml pm`,
run at `--corner tt,ss -j 2` and at `--corner ff` on the current sources
(block runs on the schematic, margins from the linear model). The least margin
at each corner is given in the table below.

| Corner | pm_min_deg | Channel | Band | Limit |
|---|---|---|---|---|
| tt | 62.1 | 1 | 7 | ≥ 55 |
| ss | 58.7 | 3 | 1 | ≥ 55 |
| ff | 61.6 | 0 | 15 | ≥ 55 |

The margin of every channel, with its calibration and loop parameters, is
given in the next table. Icp is the DC current times the detector gain.

| Corner | Channel | Band | Count 32 at 0.325 V | Counts 128 at 0.25 / 0.40 V | Trim | Lock vctrl (V) | Kvco (GHz/V) | Icp (uA) | Crossover (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 8 | 111 | 470 / 415 | 3 | 0.3213 | -5.833 | 32.00 | 8.85 | 63.1 |
| tt | 1 | 7 | 114 | 480 / 424 | 3 | 0.3455 | -6.577 | 32.08 | 9.61 | 62.1 |
| tt | 2 | 7 | 110 | 464 / 410 | 3 | 0.3047 | -5.563 | 31.94 | 7.91 | 64.1 |
| tt | 3 | 6 | 113 | 479 / 424 | 3 | 0.3447 | -6.950 | 32.08 | 9.51 | 62.2 |
| tt | 4 | 6 | 110 | 464 / 411 | 4 | 0.3062 | -5.929 | 33.62 | 8.30 | 63.7 |
| ss | 0 | 3 | 110 | 462 / 415 | 6 | 0.3046 | -4.588 | 31.02 | 7.98 | 62.1 |
| ss | 1 | 2 | 115 | 481 / 436 | 7 | 0.3670 | -5.533 | 32.65 | 9.64 | 58.8 |
| ss | 2 | 2 | 111 | 465 / 421 | 8 | 0.3190 | -4.841 | 33.87 | 8.54 | 61.0 |
| ss | 3 | 1 | 115 | 481 / 440 | 9 | 0.3766 | -5.460 | 35.48 | 9.67 | 58.7 |
| ss | 4 | 1 | 112 | 466 / 426 | 10 | 0.3281 | -4.818 | 36.69 | 8.62 | 60.8 |
| ff | 0 | 15 | 117 | 490 / 439 | 4 | 0.3794 | -6.636 | 44.70 | 11.36 | 61.6 |
| ff | 1 | 15 | 113 | 473 / 423 | 5 | 0.3391 | -5.704 | 46.76 | 9.93 | 62.6 |
| ff | 2 | 14 | 113 | 474 / 424 | 5 | 0.3420 | -6.013 | 46.77 | 10.12 | 62.5 |
| ff | 3 | 13 | 114 | 479 / 429 | 5 | 0.3545 | -6.582 | 46.83 | 10.69 | 62.1 |
| ff | 4 | 13 | 111 | 464 / 415 | 5 | 0.3131 | -5.379 | 46.63 | 8.54 | 63.0 |

The filter read from the netlist, the measured input capacitance and the
detector figures are given below. C3 includes the 0.15 fF wire capacitor on
the out node of lpf, and the bench adds the input capacitance to it.

| Corner | R1 (kΩ) | C1 (pF) | C2 (pF) | R3 (kΩ) | C3 (fF) | cin (fF) | Detector gain | Offset charge (fC) | Reset overlap (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8.60 | 14.60 | 0.300 | 15.0 | 56.15 | 4.27 | 1.126 | -0.030 | 41.7 |
| ss | 10.32 | 17.52 | 0.360 | 18.0 | 67.35 | 3.71 | 1.198 | 0.057 | 57.3 |
| ff | 6.88 | 11.68 | 0.240 | 12.0 | 44.95 | 4.35 | 1.132 | 0.026 | 31.8 |

The detector and pump deliver 13 to 20% more charge per picosecond of offset
than their DC current gives, so the loop gain is that much above the DC
current's. The margin includes it. The lock points sit at 0.30 to 0.38 V,
where the local Kvco is up to 25% above its mean over 0.25 to 0.40 V that the
trim law sees (ff, channel 0 on band 15), so the channels locking highest on
their band set the least margin.

## 4. CPU time

The CPU time of each run at each corner is given in the table below (user and
system time of the bench and its children, from its own log).

| Run | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| search0 to search3 | 57.8 | 50.0 | 57.4 |
| trim | 54.9 | 49.8 | 42.4 |
| slope0 | 57.6 | 65.7 | 93.2 |
| pump | 11.0 | 6.0 | 10.3 |
| pump_state and detector | 111.0 | 106.1 | 143.4 |
| input | 13.4 | 12.7 | 14.1 |
| Python (search, trim law, margins) and Tcl | 18.4 | 17.7 | 17.9 |
| whole bench | 324 | 308 | 379 |

The wall time of `signoff sim` was 326 s for tt and ss on two cores and 381 s
for ff. The detector run is the largest single cost. The ring runs cost about
1 s per simulated nanosecond, and each point needs the 5 ns start-up of the
biased band plates before its windows, so ff exceeds 5 CPU minutes.
