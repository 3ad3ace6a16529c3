# Tracking DAC: the need and the sizing of header slices

The tracking path of section 6 of the plan is a DAC of header slices: 10 or
11 bits, equal unary segments above a binary part, every segment and bit made
of one unit, each unit a slice of the whole header with its fixed and
vctrl-gated parts in the header's own ratio, and the lock deck's CPU per
simulated ns at most 15% over today's. Before any device was drawn, the need
was measured with the new track bench and the slices were sized from short
runs. The sizing shows that such a DAC misses track_step and track_monotonic
at every size that the CPU cap and the control node allow, so no DAC is
built yet and the rows stay in `signoff/pending`. The choice of another
structure is a change of the plan (section 5).

## 1. The need (track bench)

`signoff sim signoff/mazclk.toml track --corner X` for X = tt, ss and ff, on
the files of this commit (schematic block runs, run folders
build/signoff/track_X/spec/track/X, 69, 56 and 80 s of CPU). Every channel is
calibrated by the controller's band search at 0 °C and at 105 °C at the
corner's supply and ladder; the ring is then read on that band at vcal_mid at
the other end, with the supply sagged by 2% when heating and raised by 2%
when cooling, and vcal_mid moved with the supply as the ladder moves it.
mazclk.track gives each channel's need as a ratio and names the worst.

| Corner | vcal_mid (V) | Fall at fixed band and vctrl, 0 to 105 °C | Need up at 105 °C (channel, band) | Need down at 0 °C (channel, band) |
|---|---|---|---|---|
| tt | 0.3248 | 10.5 to 11.1% | 17.78% (0, band 9) | 14.64% (3, band 5) |
| ss | 0.3085 | 10.2 to 10.8% | 17.95% (2, band 4) | 16.10% (4, band 1) |
| ff | 0.3411 | 11.5 to 11.6% | 15.72% (1, band 15) | 15.59% (3, band 10) |

The rows (at least 20% up and 16.5% down) cover every channel. At ss,
channel 2 calibrated cold on band 4 needs 17.95%, as the review found
(+18.1% with a 2% sag, part 8, X1). The margin below is small: 0.40 points at
ss, channel 4 calibrated hot on band 1.

An earlier try of the bench read every corner at 0.325 V, the ladder's level
at tt; at ss and ff that is not vcal_mid, and it gave needs down of 17.5 and
17.0%, above the row. The bench now takes vcal_mid from the corner's ladder
(blocks::ladder) before its first run.

## 2. What the header can do

Scratch decks (not kept in the project): the vco netlist of this commit with
the fins of both header devices multiplied by hx, on the lock band of
channel 2 (tt band 7, ss band 4, ff band 14) at the corner's process, supply,
passives and vcal_mid, loaded as in the vco bench, the frequency read from
12 periods after 3 ns. The table gives hx for each row and the local
leverage d ln f / d ln hx there.

| Corner | hx for -16.5% at 0 °C | leverage there | leverage at hx = 1, 105 °C | hx for +20% at 105 °C | leverage there |
|---|---|---|---|---|---|
| tt | 0.640 | 0.46 | 0.30 | 2.21 | 0.16 |
| ss | 0.665 | 0.49 | 0.34 | 2.00 | 0.19 |
| ff | 0.620 | 0.43 | 0.28 | 2.55 | 0.13 |

The header's leverage falls by a factor of three over the span, because the
ring's own devices take over as the header widens: the review's G^0.36 to
G^0.48 (part 8, X2) holds near the bottom only. One DAC serves every corner,
so its code 0 must reach hx = 0.62 and its top code hx = 2.55: a span of
1.93 times today's header.

## 3. Step

With equal units over that span, one unit is 1.93/2047 = 9.4e-4 of today's
header at 11 bits. Its step is largest at code 0, at 0 °C:

    step = leverage x unit / hx = 0.49 x 9.4e-4 / 0.62 = 0.074%   (ss)
                                  0.43 x 9.4e-4 / 0.62 = 0.065%   (ff)

against 0.04% for track_step and the aim of 0.025%. At the top code the step
is 0.005%. Graded segments do not help: within a segment every step is one
unit, so the unit, not the segment, sets the bottom step; larger segments at
the top only make their carries larger. 12 bits give 0.037% at the bottom,
13 bits 0.019%.

## 4. Unit, mismatch and load

Single fins at tt, 25 °C, source at vddr = 0.7 V and drain at 0.56 V (the
ring's supply node at the lock point), from `.op` and `.ac` at 1 MHz:

| Length | Fixed fin, gate at 0 V (µA) | dI/I a mV of threshold | vctrl fin, gate at 0.325 V (µA) | dI/I a mV | Gate capacitance of a fin (fF) |
|---|---|---|---|---|---|
| 20 nm | 18.8 | 0.13% | 7.32 | 0.62% | 0.054 |
| 40 nm | 14.7 | 0.16% | 4.83 | 0.70% | 0.084 |
| 100 nm | 8.43 | 0.20% | 2.38 | 0.76% | 0.17 |
| 200 nm | 4.88 | 0.22% | 1.28 | 0.78% | 0.32 |
| 400 nm | 2.64 | 0.23% | 0.67 | 0.79% | 0.62 |

The header is 210 fixed fins and 350 vctrl fins, so at vcal_mid the fixed
part carries 61% of its current and the vctrl part 39%. An 11-bit unit is
then 0.20 of a fixed fin and 0.33 of a vctrl fin: one fixed fin about 260 nm
long and one vctrl fin about 100 nm long. 2047 such vctrl fins hang 350 fF on
vctrl beside the filter's 431 fF of C3, which R3 and C3 could be resized
around.

The specification's mismatch is 20 mV over the root of the fin count, for
any length. One unit of one fin a part then varies by

    sigma_u = sqrt((0.61 x 0.22% x 20)^2 + (0.39 x 0.76% x 20)^2) = 6.5%.

The vctrl part dominates, and it cannot be made to vary less by its shape: a
threshold offset of a vctrl-gated device is an offset of vctrl, so a unit
whose vctrl sensitivity is the header's varies by that sensitivity times
20 mV over the root of its vctrl fins, whatever its length or degeneration.

A segment of k units is one device of k times the unit's fins, and the carry
below it sets a segment against the 2^B - 1 units of the binary part, so the
carry's step varies by sigma_u x sqrt(2k) steps. The top holds 523
transistors, so 15% of its CPU, at 90% of it in device evaluation, is about 80
devices. A slice costs five: its fixed part on the code line, its vctrl part
behind a series switch, and an inverter on vddr. That allows about 15
slices: at 11 bits, 7 segments of 256 units above 8 bits.

| Segment (units) | Slices at 11 bits | Devices | Carry sigma (steps) | Chance that one carry steps back |
|---|---|---|---|---|
| 256 | 15 | 75 | 1.47 | 25% |
| 64 | 37 | 185 | 0.74 | 9% |
| 16 | 131 | 655 | 0.37 | 0.3% |

A carry that stays forward in 30 seeds of every carry needs about 0.25 steps
of sigma. With 15 slices that is sigma_u of 1.1%, about 35 fins a part at the
same current, so each fin about 35 times weaker: a vctrl fin about 4 µm long,
about 6 fF each, 200 fF a unit and about 400 pF on vctrl. track_monotonic
is therefore out of reach for header slices under the specification's
mismatch, at any size that the CPU cap and vctrl allow.

## 5. Structures that would meet the rows

None of these is built; each changes the plan.

- Resistor slices. The specification's resistors and capacitors are ideal,
  so slices of resistors, each behind a switch some tens of times stronger,
  are monotonic by construction, cost three devices a slice and load no
  control node. A resistor does not follow vctrl, so the fixed share of the
  header grows with the code and the fine range shrinks, as X2 of part 8
  found for fixed-gate fins; the base header would have to carry more of the
  vctrl part, and Kvco would move with the code for the trim to follow.
- Capacitor slices on the ring nodes. They scale f and Kvco together, so the
  fine range and Kvco/f hold at every code, and they are monotonic by
  construction. Their step follows the node's capacitance, so it differs by
  band between ss (lock bands 1 to 4) and ff (10 to 15), and the caps on at
  the calibration code slow the ring by about the range below, which moves
  the band plan.
- Header slices at 12 bits. The step would be about 0.037% at the bottom,
  but the carries would stay non-monotonic and the vctrl load would double
  to about 700 fF.

The window comparators (vcmp) and the ladder taps do not depend on this
choice and are not built yet either.
