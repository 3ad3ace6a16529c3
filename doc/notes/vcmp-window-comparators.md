# Window comparators of the tracking path

The tracking path watches c1, the top of the filter's 73 pF, against a dead
band of ±20 mV about vcal_mid (plan section 6; review record part 8, X3).
Two ladder taps on cpbias set the band, and the leaf cell `vcmp` compares c1
with each tap once a reference cycle. The comparators are in the top, with
their outputs above and below on its ports (section 6). A first build (commit c42fc45) was withdrawn after its CI run,
and section 7 keeps what it taught.

## 1. Taps

The ladder of cpbias is 140 kΩ from its header to vss, with vcal_hi,
vcal_mid and vcal_lo at 80, 65 and 50 kΩ. Its two 15 kΩ parts about
vcal_mid are each split 11 + 4 kΩ, so that tap_hi and tap_lo sit 4 kΩ from
vcal_mid: 20 mV at 0.7 V (19.0 mV at 0.665 V and 21.0 mV at 0.735 V). The
window is a fraction of vdd, as vcal_mid is. The resistors in series are
unchanged, so vcal_lo, vcal_mid and vcal_hi are unchanged. Each tap sits
behind about 35 kΩ and has 1.25 pF to vss (1.0 pF at the corner of passives
-20%), 44 ns of settling.

The decoupled taps also filter vcal_mid. An AC run of cpbias alone (vdd at
ac 1, tt) gives vcal_mid/vdd of 0.464 at 1 kHz with and without the taps,
0.203 against 0.464 at 4 MHz, and 6.3e-4 against 0.466 at 250 MHz. The
noise bench's ripple tolerance of the ladder path (the vdd ripple that costs
the loop its own jitter through that path) therefore rose from 36 mV to
4.6 V at 250 MHz and from 71 to 450 mV at its least in band. The rise is
the real effect of the decoupling, not a fault of the bench, so noise.tcl
is unchanged.

The pump deck (bench/cp.sp) needed node guesses for the enable inverter,
the ladder's top and both taps before every seed of cp_mismatch found its
operating point again (cp-operating-point.md).

## 2. Comparators

Each comparator is a StrongARM latch with PMOS inputs, because c1 and the
taps sit near 0.30 to 0.35 V, where an NMOS pair at 0.665 V would have
little overdrive. It integrates and decides while ref is low, so its
decision follows the falling reference edge, half a cycle from the pump's
pulse, and it is reset while ref is high. ref is buffered inside the cell
by a 2-fin and an 8-fin inverter, so the reference line sees one small
gate.

The ports of the cell are listed below.

| Port   | Direction | Function |
|--------|-----------|----------|
| ref    | in        | reference clock; the comparators decide on its falling edge |
| c1     | in        | top of the filter's C1 |
| tap_hi | in        | upper tap of the cpbias ladder |
| tap_lo | in        | lower tap of the cpbias ladder |
| above  | out       | high when c1 was above tap_hi at the last falling edge of ref |
| below  | out       | high when c1 was below tap_lo at the last falling edge of ref |
| vdd    | inout     | supply |
| vss    | inout     | ground |

The sizes that set the offset and the kick are given in the next table.
The reason for every device is beside it in `xschem/vcmp.sch`.

| Device              | Fins | Note |
|---------------------|------|------|
| input pair          | 256  | 1.8 mV σ for the pair at 20 mV over the root of the fin count |
| tail                | 16   | on while ref is low |
| latch PMOS and NMOS | 24   | their offset reaches the input divided by the pair's gain |
| resets              | 4    | on while ref is high |
| output latch, drivers | 2 and 4 | rvt |

The cell holds 58 transistors.

## 3. Output latch

Each decision goes to a latch of two clocked inverters that is open while
ref is low and holds while ref is high. At the operating point of a loop
deck ref is low, so the latch is open and behaves as two inverters. No
state of the output stage is bistable there, unlike the first build's NOR
latches. On the rising edge of ref the latch's input is shut by refb and
clk, and the reset reaches the latch's data only through the reset devices
and an inverter after clk, so the decision is held over the edge where the
controller samples it. The bench checks this hold on every instance.

The latch takes its data from the latch node that stays low until the
comparator has decided (ob for above, oa for below), so an output that is
not asserted has no glitch at the falling edge. An asserted output drops
for under 0.1 ns after each falling edge, until the comparator has decided
again, 2 ns before the controller samples it.

## 4. Bench

`bench/track_mismatch.tcl` (command, tt) drives the comparators as the top
would: the taps from cpbias with its decoupling, c1 from the lpf, and ref
through two kit inverters. The pump node is driven by a source that leads
c1 by R1 C1 times c1's slope, so c1 follows a set path from the operating
point. c1 rests at vcal_mid for two cycles while the kick is read, falls at
1 mV a reference cycle from tap_lo + 7 mV to tap_lo - 7 mV, moves fast to
tap_hi - 7 mV and rises at 1 mV a cycle to tap_hi + 7 mV. Each comparator
is read on the ramp that enters its own side from inside the band. A trip
point is the mean of c1 at the first decision that asserts the output and
at the decision before it, less the tap at that decision, so it is read to
±0.5 mV. The bench fails when an output is asserted before its ramp, when
a trip falls outside the ramp, or when an output does not hold its decision
after ref has risen.

The nominal instance (no offsets) and 30 fixed seeds (1 to 30) run side by
side in three decks of ten or eleven instances, one ngspice process each.
Every instance has its own cpbias, filter and reference buffers, so no
kick reaches another instance. Each seed draws a threshold offset for every
transistor of vcmp and cpbias, 20 mV over the root of the fin count. The
transient step is held at 5 ps, because with 10 ps the transient stopped on
a time step too small in the output latch, with 25 ps at the kit inverters,
and gear at 10 ps stopped short as well.

## 5. Figures

The figures below are from `signoff sim signoff/mazclk.toml track_mismatch
--corner tt` (schematic) on a shared machine.

| Figure | tap_lo | tap_hi |
|--------|--------|--------|
| trip point without offsets | +1.33 mV | +1.23 mV |
| σ over 30 seeds | 2.17 mV | 1.16 mV |
| largest trip point | 5.53 mV (seed 13) | 3.18 mV (seed 22) |
| kick, peak to peak | 4.12 mV | 3.74 mV |

The kick is 3.91 mV peak to peak on vcal_mid and 0.13 mV on c1. The taps
sag while ref is high: the resets pull the input pair's drains to vss, and
the pair's gate-drain capacitance pulls each tap down until the next
evaluation. The trip points are read against the tap at the decision,
which in a single-instance run with c1 at vcal_mid lay 1.8 to 2.0 mV below
the tap's mean and 3.6 to 4.1 mV below its level late in the evaluation.
Against the taps' mean the nominal window edges therefore lie about 0.6 mV
low. A capacitor of 4.5 fF from each tap to a clock node in phase with clk
cut the kick by 19 to 35% (with 128-fin inputs) and was not kept.

The bench took 1252 CPU seconds (three decks of 400 to 439 s), above the
qdiv_mismatch bench's 11 minutes. Its cost is set by the 5 ps step over
133 ns and by the 31 instances of about 80 transistors each.

Several seeds trip at the same reading. An earlier run of the same cell,
with a rest of three cycles and ramps that started 1 mV further out, read
6.46 mV for seed 7 on tap_lo where this run reads 5.52 mV, so a reading
holds to about one ramp step. On that earlier bench a build with 128-fin
inputs and 16-fin latch devices gave σ of 3.05 and 1.55 mV, a largest trip
of 8.06 mV and a kick of 2.1 mV, in 1099 CPU seconds.

## 6. In the top

The top instantiates cpbias with its taps and
`xvcmp ref c1 tap_hi tap_lo above below vdd vss vcmp`, and brings above and
below out as ports.

Before that, the loop bench's decks at tt (from a run of `signoff sim` on
the top without the taps) were run with plain ngspice with both changes
made in the deck:

- The first-edge deck (the loop at its preset, ref held low) found its
  operating point by source stepping, as it does without vcmp, and ran its
  4 ns. The first feedback edge moved by 20 fs from the run without vcmp
  (2.64397 against 2.64395 ns).
- The first 20 ns of the lock deck, with the nodeset that the first-edge
  deck gave, found its operating point without stepping and ran with ref
  running (120 CPU seconds). At 17.9 ns c1 was 0.3116 V, tap_lo 0.3063 V
  and tap_hi 0.3461 V, and both outputs were low. vcal_mid moved by
  3.9 mV peak to peak from 8 to 20 ns.

With vcmp in the top, the loop bench's open-loop deck (the ring at the
preset with the detector left out, ref at 0 V) found no operating point,
and none either with ref held high: the comparators' core decides with ref
low and the output latch holds with ref high, so at DC either state is a
latch. That deck now starts from the first-edge deck's nodeset less the
detector's nodes, as the lock deck does; a plain ngspice run of the failing
deck with that nodeset ran and read the ring at 7.497 GHz in both windows.

## 7. First build

The first build had 48-fin inputs, 8-fin latch devices and NOR latches at
the outputs. Its CI run gave σ of 4.19 mV (tap_lo) and 2.59 mV (tap_hi), a
largest offset of 11.5 mV and a kick of 0.80 to 0.85 mV peak to peak. The
bench took 1643 CPU seconds with one deck a seed. With the NOR latches in
the top the loop's first deck had no operating point, and seed 27 of
cp_mismatch failed. The rebuild mends the last two and halves the offset,
at four to five times the kick.

## 8. Open items

- The bench costs about twice the CPU that was aimed at.
- The kick of about 4 mV on vcal_mid and the taps. With vcmp in the top
  (CI run of commit 23066f7, schematic) the loop bench gave a lock error
  of 3.64, 3.14 and 5.71 ps, a static phase error of 2.52, 1.80 and
  3.27 ps and a spur of -65.8, -66.6 and -59.8 dBc at tt, ss and ff,
  against 3.66, 3.46 and 5.01 ps, 2.56, 2.16 and 2.96 ps and -66.8,
  -67.3 and -61.8 dBc in the CI run of 6c555ce. Every row is met, but
  the spur moved by 1 to 2 dB and the static phase error by up to
  0.36 ps, so the kick does reach the loop.
- The lock deck ran 1.46 times as long with vcmp in the top (1118, 1046
  and 1190 CPU seconds at tt, ss and ff against 765, 718 and 798 in the
  run of 014950d), and the CI run took 39.8 minutes
  (doc/notes/ci-time.md section 10).
- The bench has a place for the tracking DAC's steps, which it read while
  the DAC was in the vco (doc/notes/track-dac-sizing.md section 6).
