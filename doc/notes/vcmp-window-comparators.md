# Window comparators of the tracking path: a first build, withdrawn

The tracking path watches c1, the top of the filter's 73 pF, against a dead
band of ±20 mV about vcal_mid (plan section 6; review record part 8, X3).
A first build (commit c42fc45) gave cpbias two taps, added the comparators
as a leaf cell `vcmp` with a bench `track_mismatch`, and was withdrawn by
the next commit (5d09b2e) because its CI run failed (section 5). Its sources
stay in that commit. This note gives what was built, what it measured and
why it was withdrawn.

## 1. Taps

The ladder of cpbias is 140 kΩ from its header to vss, with vcal_hi,
vcal_mid and vcal_lo at 80, 65 and 50 kΩ. Its two 15 kΩ parts about
vcal_mid are each split 11 + 4 kΩ, so that tap_hi and tap_lo sit 4 kΩ from
vcal_mid: 20 mV at 0.7 V (19.0 mV at 0.665 V and 21.0 mV at 0.735 V, since
the ladder is a fraction of vdd, as the comparators' window should be when
vcal_mid moves with the supply). The resistors in series are unchanged, so
vcal_lo, vcal_mid and vcal_hi are unchanged. Each tap sits behind about
35 kΩ, so it has 1.25 pF to vss (1.0 pF at the corner of passives -20%),
44 ns of settling, against the tens of mV that a comparator's kick would
leave on a bare tap (X3).

The taps filter the ladder as well: with them, the noise bench's vdd figure
of the ladder path at tt rose from 36 mV to 4.6 V at 250 MHz and from 71 to
450 mV at its least in band (noise bench at tt with `signoff sim`, before
the CI run), because vcal_mid now sits 4 kΩ from 1.25 pF on each side.

## 2. Comparators

Two StrongARM latches with PMOS inputs, because c1 and the taps sit near
0.31 to 0.34 V, where an NMOS pair at 0.665 V would have little overdrive.
Each decides while ref is low, so its decision follows the falling reference
edge, half a cycle from the pump's pulse, and is reset while ref is high; a
NOR latch holds each result for a whole cycle (above: c1 above tap_hi;
below: c1 below tap_lo). ref is buffered inside the cell by a 2-fin inverter
and an 8-fin one, so the reference line sees one small gate. Sizes and their
reasons are beside the devices in `xschem/vcmp.sch`: inputs of 48 fins
(4.1 mV σ for the pair, about 2.6 fF on each tap), a 16-fin tail, 8-fin
latch devices and 4-fin resets. 42 transistors in all.

## 3. Bench

`bench/track_mismatch.tcl` (command, tt) drives the comparators as the top
would: the taps from cpbias with its decoupling, c1 from the lpf with the
pump's node driven by a source, ref through the two kit inverters that every
bench puts in front of the detector. c1 starts below tap_lo and is ramped
through both taps at 250 mV/µs of the pump node; a trip point is c1 less its
tap when an output changes. c1 moves about 1 mV a reference cycle, which is
the reading's resolution. The run without offsets comes first and gives the
peak-to-peak kick on the taps, vcal_mid and c1 over the 40 ns before the
ramp; then 30 fixed seeds (1 to 30) draw a threshold offset for every
transistor of vcmp and cpbias, 20 mV over the root of the fin count.

The step of the transient matters: the deck of seed 23 with 5 ps steps (the
bench) gave 9.332 mV on tap_lo, with 2 ps steps 9.335 mV, and with a 10 ps
step limit 7.22 mV, because the latch resolves small overdrives over many
steps. The bench keeps the 5 ps step, which agrees with 2 ps. A first version with 5 ps steps and a slower ramp (40 mV/µs)
took about 4 minutes a run on a shared machine, and with the ramp above
about a minute, so the bench was given 60 minutes in `signoff/mazclk.toml`.

A run on a shared machine before the CI run stopped at its 30-minute limit
after 27 seeds. In it, the nominal trips were -0.27 mV on tap_lo and
+0.26 mV on tap_hi, the largest offset was 9.33 mV (seed 23, tap_lo), and
the kick was 0.80 mV peak to peak on tap_hi, 0.85 mV on tap_lo, 0.82 mV on
vcal_mid and 29 µV on c1. The figures of the CI run are in section 5.

## 4. Not in the top

With vcmp in the top, the loop bench's first deck (the loop at its preset,
from an operating point) had no operating point at tt: dynamic and true gmin
stepping and the transient start all failed. Without the NOR latches, or
with ref held high so that the comparators sat in reset, the same deck found
its operating point, and the comparators alone (with the ladder, filter and
reference buffers of the bench above) find theirs. `.ic` and `.nodeset` on
the latch nodes did not help. The bistable NOR latch beside the rest of the
loop's latches is the cause; an output stage with no bistable state at the
operating point (a latch that is transparent while the comparator decides)
is the repair to try. In
that build the top gained the taps but not the comparators or their
outputs. The loop at tt with the taps and without vcmp gave the figures of
the CI run before it to the fourth digit (lock 3.664 ps, static phase error
2.563 ps, spur -66.78 dBc, power 5.756 mW).

## 5. CI run and withdrawal

`bash .ci/run` on a fresh clone of c42fc45 with an empty HOME exited 2 after
3285 s: mazclk ended SIGNOFF FAIL, because seed 27 of the cp_mismatch bench
found no operating point (dynamic and true gmin stepping, source stepping
and the transient start all failed; `signoff sim` of the cp bench at tt had
passed with 0.208%, as before). The ladder's currents and voltages are the
same as before, and the seeds draw the same offsets, since the taps add no
transistor; the two new nodes change only the path of the solver, which was
already near its edge on that seed (cp-operating-point.md). Every other row
met before was met, all five faults were caught, and crossings ended
SIGNOFF PASS.

The same run gave the comparators over 30 seeds (track_mismatch at tt,
schematic): trip points -0.27 mV (tap_lo) and +0.26 mV (tap_hi) without
offsets; σ 4.19 mV on tap_lo and 2.59 mV on tap_hi; the largest offset
11.5 mV on tap_lo, more than half of the 20 mV dead band, so not "well
inside" it; a kick of 0.80 mV peak to peak on tap_hi, 0.85 mV on tap_lo,
0.82 mV on vcal_mid and 29 µV on c1. The bench took 1643 CPU seconds, more
than any bench but the loop.

So the build missed on four counts: the cp_mismatch seed, the comparators'
offset, the bench's cost, and the operating point of the loop with the NOR
latches in the top (section 4). It was withdrawn so that CI stays green.

## 6. Next build

- Taps: keep the split and the decoupling, and make the cp decks' operating
  point robust to the ladder's two extra nodes before the taps go in again
  (cp-operating-point.md gives the node shunt that mended earlier seeds).
- Comparators: larger inputs and latch devices (the latch PMOS of 8 fins
  took part of seed 23's offset) for a largest offset near 5 mV, and an
  output stage with no bistable state at the operating point.
- Bench: the same ramp with fewer time points, or the 30 seeds side by side
  in one deck, to bring it near the qdiv_mismatch bench's 11 CPU minutes.
