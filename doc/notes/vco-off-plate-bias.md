# vco: bias of the off band plates

## 1. Design

Each band capacitor of the ring has a pmos_slvt of 1 fin at l = 20 nm from
its bottom plate to vring, with its gate on the same band bit as the NMOS
switch and its bulk at vdd (N23 to N34 in `xschem/vco.sch`). While the bit is
low the switch is off and the PMOS holds the plate near vring, so the plate
swings from about 0.25 V to 0.83 V and the switch never conducts. While the
bit is high the PMOS is off (gate at vdd, source at vring) and the switch
holds the plate at vss as before. No DC current flows in either state, and
the ports of `vco.sym` are unchanged.

## 2. Cause

Before the bias, an off plate had no DC path but the junction and leakage of
its switch. After the uic start of the vco bench the plate follows o1 from
0 V, and its switch clamps it at ground on the low half of every cycle, so the
plate settles at a mean of 0.23 to 0.24 V with its minimum at 0 V. Each cycle
the switch conducts briefly, and the plate level is set by a balance of
leakage currents. The frequency therefore drifts after a start or a band
change: at ss on code 2 at 0.272 V the first periods ran 1.4% fast, the
excess fell with a time constant near 0.7 ns, and a tail of about 170 ppm
was still moving at 40 ns. The bench read rises 4 to 10, about 0.25% above
the settled ring, which is the offset that the transistor loop then had to
integrate.

## 3. Bias options

The bias device forms a series RC with each band capacitor. Well above the
ring frequency the plate floats and the device appears across the ring node
as a conductance, so a device that settles the plate in a time τ loads the
node with about C/τ, where C is the off capacitance of the bank (up to 117 fF
a node at tt). That conductance lowers the ring's swing and raises its
frequency, so settling speed is bought with load. The options below were run
in scratch decks at ss on code 2 (three bits off) at 0.272 V, the lock band
and preset of the loop at ss, on the schematic with the bench loads. Settling
is the time after the uic start until every later period stays within the
stated error of the final frequency. These are one-off scratch runs that no
bench repeats.

| Plate bias | Frequency (GHz) | Change | Settled to 0.05% (ns) | Settled to 0.01% (ns) | Plate mean, min (V) | o1 top (V) | Supply current (mA) |
|---|---|---|---|---|---|---|---|
| none (floating) | 7.488 | | 2.0 | 24.4 | 0.234, 0.003 | 0.511 | 0.868 |
| pmos_rvt 1 fin to vdd | 7.724 | +3.2% | 3.6 | 6.0 | 0.636, 0.425 | 0.494 | 0.874 |
| pmos_rvt 1 fin to vring | 7.657 | +2.3% | 7.0 | 9.2 | 0.497, 0.281 | 0.498 | 0.872 |
| pmos_slvt 1 fin to vring (chosen) | 7.722 | +3.1% | 5.1 | 7.0 | 0.515, 0.306 | 0.493 | 0.874 |
| pmos_slvt 1, 1, 2, 2 fins to vring | 7.850 | +4.8% | 3.0 | 4.0 | 0.517, 0.314 | 0.481 | 0.877 |
| pmos_slvt 1, 1, 2, 4 fins to vring | 7.975 | +6.5% | 1.9 | 2.6 | 0.519, 0.321 | 0.469 | 0.879 |
| pmos_rvt l = 200 nm, 1, 2, 4, 8 fins to vring | 7.430 | -0.8% | 5.8 | 7.8 | 0.486, 0.264 | 0.501 | 0.871 |

The floating plate reaches 0.05% quickly, but only because its level starts
near where the clamp holds it, and it then wanders with leakage. Each biased
plate settles once and stays. The long-channel device adds gate capacitance
to the plate and slows the ring instead.

Biasing to vdd settles faster, but the plate then swings about vdd, and at ff
on code 0 at 0.20 V its top reached 0.96 V (0.92 V at tt), 1.3 times vdd
across the drain and gate of the off switch. Biased to vring the top was
0.83 V at ff and 0.80 V at tt, because the plate swing scales with vring.

## 4. Decision

The off plates are biased to vring by one slvt fin each. The reasons are
these:

- the switch stays off with at least 0.25 V of margin at every corner, so it
  no longer loads the ring with a clamp current on every cycle;
- the frequency no longer depends on history (section 5);
- the device is the lightest tried that settles the bank within a few
  nanoseconds, and slvt keeps its strength at the low gate drive that vring
  gives at ss;
- vring keeps the plate within 0.83 V, where vdd would put 0.96 V on the off
  switch.

The band search waits 8 reference cycles (32 ns) after each band change
before it counts, far longer than the plates need, so the slower settling
than the fastest option costs nothing in the loop. It costs run time in the
benches, which must wait about 6.5 ns after a uic start.

## 5. Band change

The table below compares, at tt at 0.325 V, code 8 read from a fresh uic
start with code 8 read 6 ns after a change from code 7 at 6 ns, in which
three plates turn off (one-off scratch decks that no bench repeats,
schematic, 16 periods at the end of each segment).

| Plate bias | Fresh start (GHz) | After the change (GHz) | Difference | Settled to 0.05% after the change (ns) |
|---|---|---|---|---|
| none (floating) | 6.8427 | 6.8387 | -0.06% | 1.0 |
| pmos_slvt 1 fin to vring | 6.9875 | 6.9875 | 0.00% | 1.4 |

The floating plates sat at 0.24 V after a fresh start but at 0.21 V, with
their minimum 31 mV below ground, after the change. The biased plates reach
the same level (0.53 V at tt) from either start.

## 6. Bench reading

The vco bench starts each band from uic at 0.20 V and steps vctrl to 0.325 V
and then 0.45 V in the same run, over 100 ps each. It reads each point in two
windows of about 0.6 ns (at least 4 periods) after a wait of 3 ns from the
start and 1.5 ns from each step. If any pair of windows differs by more than
0.02%, the band is run again with both waits doubled, at most twice, and the
next band starts from the waits that passed. The run fails on a third
disagreement. At these time constants the difference between adjacent windows
is about half of the error that remains, so 0.02% holds each reading within
about 0.04% of the settled ring. The outbuf bench reads each band-search code
and its duty-cycle run the same way, with a fixed wait of 6.5 ns.

A first form of the bench with 20 ps vctrl steps aborted at ss on code 14 at
the end of the second step ("Timestep too small", trouble with node
vband0#branch). The steps are now 100 ps long, and a band whose transient
stops early is run once more with a 0.8 ps step before the bench fails.

The results of the final runs are given in the table below (`signoff sim
signoff/mazclk.toml vco`, schematic).

| Corner | Worst window difference | Wait after the start | band_high_ghz | band_low_ghz | overlap_min | fine_min_pct |
|---|---|---|---|---|---|---|
| tt | 0.014% | 3 ns | 12.25 | 4.21 | 0.602 | 13.8 |
| ss | 0.0064% | 6 ns (from code 0 on) | 9.00 | 2.63 | 0.520 | 12.6 |
| ff | 0.0033% | 3 ns | 15.12 | 6.53 | 0.647 | 12.8 |

The band that the band search would pick for channel 2 (7.5 GHz, binary
search at 0.325 V and then the nearer neighbour) is given in the table below,
with its settled frequencies from the same runs.

| Corner | Code | 0.20 V (GHz) | 0.325 V (GHz) | 0.45 V (GHz) |
|---|---|---|---|---|
| tt | 7 | 7.971 | 7.391 | 6.547 |
| ss | 2 | 7.973 | 7.483 | 6.798 |
| ff | 14 | 8.107 | 7.609 | 6.766 |

The CPU time of the vco bench at each corner, before and after, is given in
the table below (user time of `signoff sim signoff/mazclk.toml vco`; the tt
figure after is that of `make plots`, which runs the same bench and the plot).

| Corner | Before (s) | After (s) |
|---|---|---|
| tt | 152 | 294 |
| ss | 175 | 464 |
| ff | 92 | 218 |

The outbuf bench went from 28, 23 and 28 s to 72, 61 and 72 s at tt, ss and
ff. These figures come from runs kept under `build/work/vco/`, which `make
clean` deletes, and are repeated by the commands above.
