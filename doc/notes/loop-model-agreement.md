# Models against the transistor loop

The loop bench compares two models with the transistor loop on the same
stimulus, cycle by cycle over the 50 reference cycles of the run: the linear
loop taken pulse by pulse (model/mazclk/sampled.py) and the behavioural ngspice
loop with the controller's words held (bench/behave.tcl). Each is given the
measured filter, Kvco at the preset, the pump current at the trim code times
the detector gain of the charge deck, the 40 ps phase step and the ring's
offset in the loop. model_error_pct is the worse of the two, against a limit
of 20%. Three attempts are recorded below, each from the loop bench at tt, ss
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
