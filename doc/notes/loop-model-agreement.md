# Models against the transistor loop

The loop bench compares two models with the transistor loop on the same
stimulus, cycle by cycle over the 50 reference cycles of the run: the linear
loop taken pulse by pulse (model/mazclk/sampled.py) and the behavioural ngspice
loop with the controller's words held (bench/behave.tcl). Each is given the
measured filter, Kvco at the preset, the pump current at the trim code times
the detector gain of the charge deck, the 40 ps phase step and the ring's
offset in the loop. model_error_pct is the worse of the two, against a limit
of 20%. The attempts are recorded below, each from the loop bench at tt, ss
and ff on the schematic.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | first loop: continuous linear model, nominal trim, ring read before its band plates settled | 42.0 | 96.0 | 13.7 |
| 2 | settled ring and in-loop preset (L1), trim law on predicted counts (L2), detector gain from the charge deck, pulse-by-pulse linear model, behavioural loop added (L7) | linear 16.4, behavioural 41.6 | 27.6, 13.7 | 20.1, 39.3 |
| 3 | sharp fdiv edge (loop-static-phase-error.md), behavioural ring offset taken on its own tuning curve, calibration at the ladder's voltages | linear 19.0, behavioural 25.8 | 12.1, 14.9 | 20.9, 31.2 |

Attempt 3's figures are from the CI run recorded in ci-time.md.

Attempt 1 failed on the frequency step that the unsettled ring put into the
loop (review finding L1). Attempt 2 found the continuous linear model with a
Tref/2 delay running about three quarters of a period late cycle by cycle
(model-behavioural-loop.md), so the linear comparison moved to the
pulse-by-pulse loop, and found the behavioural ring about 300 ppm off at the
preset, because its cubic through the measured points lies above the chord
that the preset was placed on.

What is left is a common gain error. Both models settle faster than the
transistors at tt and ff. Fitting the pump gain of the pulse-by-pulse model to
the transistor response gives 0.85, 0.90 and 0.80 times the charge deck's
gain at tt, ss and ff. These were checked and ruled out:

- The charge deck itself: a 1 ps step instead of 5 ps moves its slope by 3%,
  and reading the fourth cycle instead of the second moves it by under 1%.
- The ring's tuning path: a 5 mV vctrl step moves the ring's period to its new
  value within one period at tt, so the header node adds no pole that the loop
  could see, and the ring's Kvco in the loop (from the two presets) is within
  1% of the block run's.
- The pump's own output capacitance: 8 fF at the out node, against 300 fF of
  C2.

The cause is not found yet. The charge deck holds the pump's output with an
ideal source while the loop lets it move, and it drives both detector inputs
from kit inverters while the loop drives fb from the counters, so the next
measurement is the charge a cycle in the loop itself, from the pump's current
in the lock run against the phase error of the same cycle.

## Later figures

After the pump's trim base went to 12 units, the bias start-up was mended and
the output buffer was AC-coupled, the CI run of commit db58144 gave the
figures below (loop bench, schematic against both models). The pump carries
the same current at each corner as before, on other arrays (code 15 at ss
for the former code 11).

| Model | tt | ss | ff |
|---|---|---|---|
| linear, pulse by pulse | 18.8 | 8.6 | 24.8 |
| behavioural | 17.2 | 27.3 | 34.0 |

The row is met at tt for the first time and missed at ss and ff. At ss the
transistor loop itself moved: its static phase error went from 0.71 to
1.67 ps and its lock error from 1.58 to 2.84 ps, while the linear model came
closer and the behavioural loop, which carries the detector's offset charge
from its own fit, moved away. This was not analysed further, and no fourth
attempt was made. The best figures of the row are 18.8% at tt (this run),
8.6% (linear) and 15.8% (behavioural, attempt 3) at ss, and 24.8% (linear,
this run) and 31.2% (behavioural, attempt 3) at ff.

## Fourth attempt: the charge that the filter takes

The common gain error was found in the pump. The charge deck held the pump
output with an ideal source, which keeps the switch-side nodes of the current
sources still, while in the loop those nodes follow the output during a pulse
and keep a fifth of its charge (cp-switch-node-charge.md). The deck now drives
the real lpf with the vco input capacitance and reads the charge from the
filter's capacitor voltages, at offsets of -40, -20, -10, 0, 10, 20 and 40 ps,
so that it spans the 40 ps step. The held copies run beside the free ones in
the loop bench only, so that both slopes are printed.

Two more causes of disagreement were found on the way, both in what the models
were given rather than in the models.

1. The ring's offset. The first-edge decks read the ring over its first
   2.6 ns, before it has settled, and it then moves by 100 to 200 ppm, which
   the loop must pull in and the models never saw. The mean vctrl of the
   settled lock run lay 0.21 mV below, 0.13 mV above and 0.25 mV below the
   preset at tt, ss and ff, which puts the settled ring at -155, +86 and -199 ppm. The loop bench
   now reads the ring at the preset in the loop with the detector left out
   and the pump idle, in two windows after 6 ns at the lock run's own step,
   and gives the models that offset (-165, +88 and -193 ppm, the windows
   within 16 ppm). The ring block runs could not serve: at their 2 ps step
   they read the ring 300 to 400 ppm faster than the lock run's 2.5 ps step
   does.
2. The gain falls with the offset (29.9 µA at ±10 ps, 25.2 µA at ±40 ps at
   tt), and the step's response is spent mostly at small errors, so the
   least-squares slope over ±40 ps leaves the models slow. The pulse-by-pulse
   model now takes the deck's whole charge curve (the pulse runs at the slope,
   and the rest of the cycle's charge as the curve gives it at that cycle's
   error enters C2 when the pulse ends), which also carries the charge at zero
   error. The behavioural pump is linear, so it takes the constant current
   whose response on the pulse-by-pulse loop is nearest the curve's over the
   same 50 cycles, found from the block runs alone (27.4, 32.1 and 35.5 µA
   against slopes of 25.8, 30.1 and 32.7 µA).

The offset charge alone was tried first, as a fixed charge at each reference
edge. The deck's charge at zero error (-16, +51 and -12 aC at tt, ss and ff,
read at equal ref and fb nodes, which the deck's sources give within 0.01 ps)
moved the linear figures to 13.4, 26.0 and 12.2% with the settled offsets,
against 16.0, 16.7 and 13.1% without it, so at ss it points the wrong way on
its own and only the whole curve serves.

The figures below come from the loop bench's code after the lock run, run on
the lock runs of the CI run of db58144, whose transistor deck is unchanged
(one-off runs, scratch copies of the bench that take the earlier lock.dat; the
CI run of this state is recorded in ci-time.md).

| Model | tt | ss | ff |
|---|---|---|---|
| linear, least-squares free slope, ring offset of the first-edge deck | 13.9 | 15.4 | 15.5 |
| linear, free slope and offset charge, settled ring offset | 12.7 | 13.9 | 10.9 |
| behavioural, free slope and offset charge, settled ring offset | 11.2 | 26.6 | 8.7 |
| linear, charge curve, settled ring offset | 7.0 | 8.6 | 4.4 |
| behavioural, equivalent current, settled ring offset | 7.1 | 21.3 | 14.0 |

The row now misses at ss alone, on the behavioural loop. The linear loop taken
pulse by pulse on the equivalent current (9.7% at ss, 5.6% at ff) shows that
the equivalent current serves, and the behavioural deck itself is what lags.
On identical parameters at ss (32.1 µA, 4.80 GHz/V, the same filter, offset
charge and ring offset) the behavioural loop answers as the pulse-by-pulse
loop does with 0.84 to 0.85 of the pump current (best fit, 3.0% apart without
the offset charge and 5.1% with it). Its time step is not the cause: a maximum
step of 2 or 5 ps gave 21.5 and 21.3%. The divider delay is not either (21.3%
at 10 ps). The cause inside the behavioural deck is not traced yet. The
model bench's own phase-step check already showed the behavioural loop apart
from the pulse-by-pulse loop (model-behavioural-loop.md, section 5), so the same fault may move the
relock and cold-lock rows, which have 40% and 12% of margin at ss.

Attempts 4 and 5 are the two tables above: the free slope with the offset
charge, then the charge curve with the settled ring offset. The best figures
of the row are 7.6, 21.3 and 14.0% (worse model) at tt, ss and ff, from the CI
run recorded in ci-time.md.

## Attempt 6: the behavioural filter's R1

The behavioural deck's lag at ss and ff was the deck's filter running with
lpf.va's default R1 (8.6 kΩ, the tt value) at every corner, because ngspice
loses the first parameter of an OSDI model card written as
"type(name=value ...)". The trace and the fix are in osdi-model-card.md:
bench/behave.tcl now writes each parameter on its own continuation line, and
tests/test_behave_deck.py compares the deck's filter with its equations.

On the fits and lock runs of the CI run of b43c1d2, rerun with the fixed deck
and scored as the loop bench scores them (one-off scratch runs), the row
reads:

| Model | tt | ss | ff |
|---|---|---|---|
| linear, charge curve, settled ring offset | 7.6 | 8.6 | 4.4 |
| behavioural, equivalent current, settled ring offset, R1 of the corner | 7.1 | 10.1 | 5.0 |
| worse of the two | 7.6 | 10.1 | 5.0 |

The row is met at every corner on these reruns. The CI figures are in
ci-time.md and the datasheet, from the CI run after this change.
