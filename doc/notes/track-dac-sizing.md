# Tracking DAC: the need, the sizing of header slices and the DAC as built

The tracking path of section 6 of the plan is a DAC of header slices: 10 or
11 bits, equal unary segments above a binary part, every segment and bit made
of one unit, each unit a slice of the whole header with its fixed and
vctrl-gated parts in the header's own ratio, and the lock deck's CPU per
simulated ns at most 15% over today's. The need was measured first with the
track bench and the slices were sized from short runs (sections 1 to 5).
That sizing showed that such a DAC misses track_step and track_monotonic at
every size that the CPU cap and the control node allow. The DAC was then
built as planned, at 11 bits, measured, and withdrawn from the vco because
it moved the phase margin at ff below its row (section 6). The step and
monotonic rows stay open after three recorded attempts each (section 7).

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
choice (doc/notes/vcmp-window-comparators.md).

## 6. The DAC as built, and its withdrawal

The vco cell holds the DAC beside a base header of 0.55 of the former one
(116 fixed and 193 vctrl fins). A unit is one fixed fin 210 nm long and one
vctrl fin 75 nm long, each about 1.19e-3 of the former header's part at
25 °C, so 2047 units span 2.4 former headers. Seven segments of 256 units sit
above eight binary bits, each segment or bit drawn as one device of k unit
fins a part. The vctrl part of a slice feeds the ring through a drain switch
of 4 fins a unit (20 nm, about 5 mV of drop). With the switch on the drain,
an off slice's vctrl part holds its drain at vddr and puts no charge into
the ring when it starts. A first build with the switch on the source side
left the off slices' source nodes at vddr from the operating point, which
then drained into vring for nanoseconds and slowed the ring by 0.45% over
the loop bench's first 2 ns, so that deck failed its settling check. Each of
the 15 lines is buffered by one inverter on vddr, one fin a 16 units (2 to
16 fins). A first build with 2-fin inverters took 3 ns to set the segment
gates after a uic start, and every ring run of the block benches then waited
twice as long. The calibration code is 363 (segment 0 and binary 107), where
the header equals the former one at 0 °C; it is about 2% weaker at 25 °C
and 5% weaker at 105 °C. A build with a base of 0.58 and code 360, where the
header equalled the former one at 25 °C, was 4.6% stronger at ff and 0 °C,
so the ff lock points moved down to 0.205 V on band 15, and its CI run
missed the phase margin at ff (53.1°, channel 4 written from channel 0 on
band 15) and the model bench's predicted band at ff.

The unit's fixed fin is long, so it loses 27% of its current from 0 to
105 °C against 15% for a 20 nm fin, while the vctrl fins lose 1 to 3%. The
DAC's share therefore weakens when hot and strengthens when cold, which
widens the fall of the ring over temperature and raised the need of the
worst channel by about 1 to 3 points. The units were made 5% larger for it
(210 and 75 nm in place of 220 and 80 nm).

The table gives the track bench on the build with a base of 0.58, code 360
and units of 210 and 75 nm (commit 67acb5e, `signoff sim
signoff/mazclk.toml track --corner X`, schematic, 297, 351 and 353 s of CPU).
With the base of 0.55 and code 363 the range down at ss rose to 18.76% and
the range up at ff to 22.43%, and the step at code 0 to 0.095 and 0.104% at
ss and ff.
The range and the need are the least and the largest over the five
channels. The steps and the fine range are read on channel 2's band. A step
is the slope of ln f over 16 codes next to the end code, carried to the end
with the curvature of the next 16.

| Corner | Range up at 105 °C | Need up | Range down at 0 °C | Need down | Step at code 0, 0 °C | Step at code 2047, 105 °C | Fine range, 105 °C: code 360, code 2047 |
|---|---|---|---|---|---|---|---|
| tt | 24.56% | 18.09% (ch 0) | 20.09% | 17.98% (ch 2) | 0.0925% | 0.0049% | 16.3%, 6.9% |
| ss | 25.15% | 19.12% (ch 2) | 17.63% | 18.00% (ch 1) | 0.0908% | 0.0068% | 19.4%, 8.9% |
| ff | 21.70% | 18.36% (ch 3) | 20.06% | 17.40% (ch 3) | 0.0967% | 0.0040% | 13.5%, 4.9% |

Both range rows are met at every corner. At ss the need down of channels 1
and 2 (18.0%) is 0.37 points above the range, so after a hot calibration and
a cold rise of 2% those channels hold vctrl about 5 mV off vcal_mid, inside
the ±20 mV dead band. The fine range at the top code falls to 4.9% at ff,
because the header's leverage falls as it widens (section 2). Slices in the
header's ratio keep the share of the vctrl part, not Kvco/f, so X2's aim
that the fine range holds at every code is not met; a one-channel write
needs about 3.3% above vcal_mid less 20 mV, which the drift bench must judge.

The mismatch run (`signoff sim signoff/mazclk.toml track_mismatch --corner
tt`, schematic) reads every slice's current in one operating point a seed
(all slices on, the header's drain held at the ring's own supply at the
calibration code, 0.561 V) and turns current steps into frequency steps with
the ring's d ln f / dI from ring runs 16 codes apart at codes 0, 512, 1024
and 2031. Without mismatch the steps run from 0.087% at code 3 to 0.0054%
near the top. Over the 30 seeds the worst step was -0.112% at code 127
(seed 16, the carry of bit 7 over bits 0 to 6), -0.103% by ring runs of that
seed at both codes, the largest 0.219% (code 255), and 19 seeds stepped back
at a carry. The bench took 1493 CPU seconds with the comparators, about 3
minutes of it for the DAC.

The lock deck's CPU with the DAC was measured side by side with the former
vco in the same deck (the loop bench's lock deck at tt, 20 ns from its
operating point, both on the machine at once): 137.0 against 122.1 s, 12.2%
more, inside the 15% cap.

The CI run of commit 67acb5e (base 0.58, code 360) missed the phase margin
at ff (53.1°) and the model bench at ff stopped because the controller
locked on band 15 where band 14 was predicted; the noise bench stopped on
the DAC's gate nodes, which its device list did not know, and the loop bench
on a nodeset warning of its open-loop deck. With the base of 0.55 and code
363 (`signoff sim` of pm at ff) the least margin was 52.3°, and with units of
190 and 90 nm, which bring the slice's Kvco/f to the header's, 51.9°: a
write from channel 0 to channel 4 on band 15 stays in reach, since the
DAC widens the fine range at ff, and locks at 0.18 V where Kvco is
-2.55 GHz/V and the crossover 3.2 MHz. tt and ss kept 61.5 and 59.8°. A row
met before may not be lost, so the DAC was withdrawn from the vco and the
benches' DAC reads with it (bench/track_dac.tcl and the track bench's end
codes are in commit 67acb5e). Bringing it back needs the ff reach to stay
where it was, by a smaller vctrl share in the slices or by a narrower band
reach in the controller, and its pm run at ff first.

## 7. Attempts at track_step and track_monotonic

track_step (at most 0.04%):

1. Equal units at 11 bits over the span that the rows need (section 3):
   0.065 to 0.074% at code 0.
2. 12 bits, by the per-fin runs of section 4 with the unit's own temperature
   drift (the long fixed fin is 4% stronger against a 20 nm fin at 0 °C and
   10% weaker at 105 °C, so the span grows by about 10% for the top and the
   bottom step by 4%): about 0.043 to 0.048% at code 0 at ss and ff. 13 bits
   would meet the row, with about 8000 vctrl fins of 450 nm, near 5 pF on
   vctrl.
3. The DAC as built at 11 bits (section 6): 0.091 to 0.097% at code 0.

track_monotonic (smallest step at least 0 over 30 seeds):

1. Analysis of the carry (section 4): with the 15 slices that the CPU cap
   allows, a carry varies by 1.5 steps and steps back in a quarter of cases.
2. Smaller segments (section 4 table): 64-unit segments halve the carry's
   sigma but need 185 devices; 16-unit segments still step back in 0.3% of
   carries, over 30 seeds of 127 carries about 11 times, with 655 devices.
3. The DAC as built (section 6): 19 of 30 seeds step back, worst -0.112%.

Both rows therefore stay open with these figures. Slices that are monotonic
by construction (ideal resistors or capacitors, section 5) are the structure
that would meet them, and are a change of the plan.
