# Pump charge kept by the switch-side nodes

## 1. Mechanism

The pump steers each current source between the filter and the idle node.
While a switch is on, the drain node of its current source (vc for the sink,
va for the source) is tied to the pump output and follows the output's move
of a few mV during the pulse. That node carries the drain and gate-drain
capacitance of the source's whole array (768 base fins and 1984 trim fins on
each side), so it shares the output's move with C2 and keeps part of the
pulse's charge. When the switch opens, the idle buffer restores the node, and
the kept charge never reaches the filter. A deck that holds the output with an
ideal source keeps the node still, so it reads the whole charge.

## 2. Figures

The detector-and-pump charge deck of `bench/blocks.tcl` was run at the loop
bench's lock point of each corner (code 7 at 0.305 V at tt, code 15 at
0.319 V at ss, code 7 at 0.343 V at ff) with the output free on the lpf and
the vco input capacitance, and with the output held (schematic, one-off runs
of the block run, the same deck that the loop bench now runs with both). The
table gives the least-squares slope over -40 to +40 ps, and the chords of
each direction from 0 to ±40 ps.

| Corner | Free slope (µA) | Held slope (µA) | Free over held | Sink chord, free over held | Source chord, free over held |
|---|---|---|---|---|---|
| tt | 25.8 | 32.0 | 0.808 | 0.788 | 0.836 |
| ss | 30.1 | 36.3 | 0.828 | 0.826 | 0.821 |
| ff | 32.7 | 41.9 | 0.780 | 0.758 | 0.798 |

The free chords at tt (29.5, 27.0 and 25.3 µA at ±10, ±20 and ±40 ps) repeat
the figures of the design review's M1 within 1.5%.

The cause was confirmed at tt on a scratch copy of the pump in which each
array's drain was held at the lock voltage by an ideal source and its current
copied to the switch side by a current-controlled source, an ideal cascode
that leaves only the switches on the output. Free over held rose from 0.808 to
0.974 (30.9 against 31.7 µA), and to 0.99 at ±40 ps. The rest is the
switches' own capacitance.

The design bench `cp_node` (`bench/cp_node.sp`, `make design BENCH=cp_node
CORNER=tt`) gives the capacitance that each switch hangs on the output at
1 GHz, at code 7 and 0.305 V. A one-off copy at each corner's lock point gave
nearly the same figures.

| Corner | Output alone (fF) | Sink switch on, added (fF) | Source switch on, added (fF) |
|---|---|---|---|
| tt | 10.4 | 78.4 | 22.7 |
| ss | 10.1 | 46.4 | 14.8 |
| ff | 10.9 | 107.8 | 32.7 |

The sink side is the larger, because the NMOS arrays sit nearer their linear
region at the output's level. Charge sharing alone, C2/(C2 + C_node), gives
0.79 for the sink at tt, as measured, but 0.90 at ss and 0.71 at ff against
0.83 and 0.76. The small-signal capacitance at one bias point is not the
node's large-signal charge over a pulse, and the idle buffer and the other
switch during the reset overlap share in it, so the block run's own charge is
what the loop is given.

## 3. Decision

The node is kept and modelled. Isolating it needs a cascode between each array
and its switches, and 0.665 V less 0.45 V leaves about 0.21 V for the whole
source side (doc/porting.rst, section 3), which the degeneration, the array
and the switch already take. Smaller arrays would shrink the node but raise
the mismatch run's figure (3.12% against 4%) by the root of the ratio. A
larger C2 would move the second pole that sets the margin (DR1).

Kept, the node makes the loop's gain 0.78 to 0.83 of the pump's current, and
the ratio moves with the corner by more than Icp and Kvco say, because C2
follows cscale and the node does not. The gain also falls with the offset, in
the held deck as well (36.8 to 31.2 µA at tt from ±10 to ±40 ps), so the
block run reads the slope over offsets that span the loop bench's 40 ps step.
Every model now takes the free slope: the linear loop in pm and noise, the
pulse-by-pulse loop and the behavioural loop in the loop bench, and the
behavioural loop of the model bench. The trim law's target is unchanged, so
the loop's crossover at tt moves from 8.1 to about 6.6 MHz, and the margin
rises slightly (63.9 to 65.1 degrees at tt on the loop bench's lock point).
