# Behavioural loop

The behavioural loop is an ngspice deck that bench/behave.tcl writes from a
fit, the parameter set that bench/blocks.tcl measures from block runs at a
corner. It closes the loop around the controller mazclk_ctrl, run in Icarus
through d_cosim, and gives cold lock, calibration and relock for the model
bench (bench/model.tcl). With the controller's words held instead, it gives
the phase-step response that is compared with the linear model and with the
transistor loop.

## 1. Structure

The deck holds a Verilog-A ring and filter compiled by OpenVAF
(model/va/ring.va and model/va/lpf.va, built as build/osdi/ring.osdi and
build/osdi/lpf.osdi) and XSPICE logic for everything digital. Every XSPICE
gate and bridge is given its own delay, since the default is 1 ns. The table
lists each part and the fit keys it is built from.

| Part | Model | From the fit |
|---|---|---|
| Reference | piecewise-linear source with 1 ps edges into an adc_bridge, each edge placed so that the detector sees it at the time set | fref; phase and frequency steps from the run |
| Detector | two d_dff reset through a d_and | reset_s: the AND takes reset_s less the 2 ps of a flip-flop, so UP and DN overlap for reset_s |
| Pump | UP and DN through a dac_bridge with 2 ps ramps into the current input of lpf.va | icp at the trim code, interpolated linearly, times pd_gain; pd_offset delivered during the UP and DN overlap |
| Output compliance | source and sink currents fall in tanh steps of 15 mV width, to half at the rails | vrail_lo, vrail_hi |
| Filter | R1 to the top of C1, C2 on the pump node, R3 to C3 and cin on vctrl | r1, c1, c2, r3, c3, cin |
| Force switches | 1 kΩ from vcal_lo, vcal_mid or vcal_hi to the pump node and to the top of C1 | vcal if the fit has it, else 0.25, 0.325 and 0.40 V |
| Ring | phase integrator (`idt`) with a tanh(4 sin) output; its frequency in GHz comes from a B source | ring, f_offset |
| Divider | prescaler /4 or /5 (three d_dff), program counter of 7 and swallow counter loaded with s at each program cycle (d_lut next-state tables), cal_clk as the prescaler output /2 | divider_s: the fdiv buffer takes divider_s less the 5 ps of the ring's bridge and two flip-flops |
| Controller | tb/mazclk_ctrl_cosim.sv and rtl/*.sv compiled by iverilog in the run folder, d_cosim with 1 ps output delay | none |

The ring's frequency follows a monotone cubic through every measured point of
the band that the band bits select, tabulated every 10 mV from vrail_lo to
vrail_hi and held at the rails, where the pump's compliance also stops
vctrl. Outside the measured span of a band the end slope carries the curve to
the rail. A tree of comparisons on the band code picks one table, so only that
table is evaluated. The four band bits ramp together, so the code moves
straight from the old band to the new one.

The bias enable of the controller gates the pump and the force buffer. While
forced, the pump's current is not applied to the filter, because the force
switches join the pump node and the idle node, so the steered current returns
to the buffer whatever UP and DN do.

Two values of the model are estimates and not measured: the 1 kΩ of the force
buffer and its switches, and the 15 mV width of the compliance steps. The
first sets how fast vctrl reaches a forced level (about 15 ns on C1), the
second how far past a rail vctrl creeps. In a held scratch run at tt with the
target (8.0 GHz) beyond the reach of band 9, vctrl came to rest between 0.05
and 0.09 V against a vrail_lo of 0.08 V, and the ring held the frequency of
the rail there.

## 2. Checks of the model

The model bench runs the deck's ring alone at every measured point of every
band and 30 mV beyond each rail, and fails if any frequency is more than 0.1%
off the fit (`ring_fit_pct`). Held runs with the pump turned off divided by
28, 29, 30, 31 and 32 for s of 0 to 4 (scratch run at tt on the typed
development fit, model).

## 3. Time step and recording

The ring bounds the time step to 1/50 of its cycle and places a point 0.05 ps
past every rising crossing, so that the prescaler's bridge sees each edge at
once (model-ring-edge-jitter.md). At 7.5 GHz that is 2.6 ps. The
integration method is trap.

The run is recorded on a 20 ps grid (`.option interp`). ref and fdiv are the
detector's inputs as levels of 0 to 1 through dac_bridge ramps of 100 ps, so
the grid keeps their edge times exactly, and both carry the same 50 ps offset.
The wrdata file that `behave::run` returns has these columns, after time.

| Column | Content |
|---|---|
| ref, fdiv | detector inputs, 0 to 1 |
| vctrl | ring control voltage (V) |
| band, trim, force | codes from the controller's outputs |
| lock, lol, cal_done, cal_fail | status, 0 to 1 |

## 4. CPU time

Icarus is stepped by d_cosim at every accepted time point, so a run with the
controller costs about twice a held one. The table gives the CPU time on one
core of the runs made on the typed development fit at tt (model).

| Run | Simulated | CPU |
|---|---|---|
| Words held, phase step | 600 ns | 11 s |
| Words held | 3 µs | 59 s |
| Controller from reset | 3 µs | 105 s |
| Ring check, 87 points | | 1.4 s |
| Cold lock and two relocks, controller from reset | 6 µs | 219 s |
| Model bench without its block runs | | 232 s |

The same bench run took 300 s of CPU while the machine was more heavily
loaded. The block runs of the fit come on top.

## 5. Agreement with the linear model

The check is a 40 ps phase step with the words held at the lock point (band
7, trim 10, channel 2, vctrl 0.288 V), run for 150 reference cycles. The
linear model (model/mazclk/loop.py) is given the same Icp (trim code times
pd_gain), the slope of the tuning curve at the lock point, the filter with
cin in C3, and the measured first error. Its RMS difference over the
behavioural response is 17.5% (`step_model_error_pct`).

The difference is the linear model's, not the deck's. The pulse-by-pulse loop
of model/mazclk/sampled.py, which carries the same linear loop exactly from
one detector edge to the next, agrees with the behavioural response within
2.0% (`step_sampled_error_pct`). The linear model's Tref/2 delay stands in for
the sampling, and against the sampled loop its response runs late by about
three quarters of a reference period at this crossover (fref/33). In a
scratch run of the same check at trim 8, the behavioural and sampled
responses differed by at most 0.37 ps in any cycle, and the linear model
shifted by three quarters of a period came within 6% of both. With a
reference ten times faster the sampled loop and the linear model agree within
1.5% (tests/test_sampled.py). A cycle-by-cycle comparison with the linear
model therefore reads about 16% even on an exact loop, and the loop bench's
model agreement (42% at tt in the first loop) carries the same offset.

Later runs showed the pulse-by-pulse check apart from the behavioural loop at
ss and ff (9.1, 28.7 and 17.8% at tt, ss and ff in the CI run of b43c1d2).
Two causes were found. The behavioural filter ran with lpf.va's default R1 at
every corner, because ngspice lost the first parameter of the OSDI card
(osdi-model-card.md). And the check gave the pulse-by-pulse loop no offset
charge, while the behavioural filter adds the fit's pd_offset in every cycle
(+51 aC at ss, where the loop settles 1.6 ps from zero). With the card fixed
the check still read 28.0% at ss (model bench at ss, `signoff sim`); the same
run given the offset charge reads 1.9% (`python -m mazclk.behave step` on its
step.dat). The model bench now passes `--offset-charge`, and
tests/test_behave.py holds a case that tells the two apart.

## 6. Cold lock and relock

From reset on channel 2, the controller searches the band at vcal_mid
(at tt it tries codes 8, 4, 6 and 7, and keeps 7 as the neighbour of 6 whose
count lies nearer the target), trims at vcal_lo and vcal_hi, and releases
from vcal_mid 2.07 µs after the reset. The loop then pulls in and holds the
phase error within 10 ps. A channel write to 3 at 3.6 µs and back to 2 at
4.8 µs steps the target by 250 MHz within the lock band, and the controller
rescales its trim without a new calibration.

The model bench runs on the fit that its own block runs measure at its corner
(model-fit.md) and has no other source of parameters. The figures below are
from `signoff sim signoff/mazclk.toml model --corner tt`, `--corner ss` and
`--corner ff` (behavioural model on the fit measured on the schematic).
Band and trim are the controller's, with those that the fit's band search and
trim law predict in parentheses.

| Corner | coldlock_us | coldlock_flag_us | relock_up_ns | relock_down_ns | Band | Trim | Lock vctrl (V) | CPU, fit and model (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.525 | 2.701 | 457 | 509 | 7 (7) | 3 (3) | 0.305 | 310 + 267 |
| ss | 2.633 | 2.701 | 605 | 581 | 2 (2) | 12 (11) | 0.320 | 373 + 252 |
| ff | 2.361 | 2.573 | 357 | 373 | 14 (14) | 3 (3) | 0.343 | 303 + 225 |

The limits are 3 µs for cold lock and 1000 ns for relock at every corner.
At ss the controller kept trim 12 where the exact counts give 11, since a
count window's phase against cal_clk moves a count by one (logic-bench.md,
section 4).

The phase-step check of section 5 gave step_model_error_pct of 22.1%, 36.5%
and 35.5% at tt, ss and ff, and step_sampled_error_pct of 15.3%, 34.6% and
21.0%, against
17.5% and 2.0% on the earlier typed set. The measured fit adds an offset
charge of the detector, which the sampled loop does not carry. The cause of
the larger difference has not been traced yet.

## 7. Release transient

The cold lock at tt in the CI run (doc/plots/cold_lock_tt.png, model bench,
behavioural model) shows vctrl falling from vcal_mid to about 0.11 V in the
first cycles after the release at 2.05 µs, then settling to the lock vctrl
within about 0.3 µs. The controller releases the loop with no alignment of
the reference and fdiv phases, so the first detector pulses can be up to a
reference period wide, and the pump drives vctrl as far as C2 and C1 allow
before the phase error turns. vctrl stays above the pump's lower compliance
(0.044 V at tt), the band and trim codes hold, and the cold lock still ends
at 2.53 µs, inside the 3 µs stretch row. A phase-aligned release (holding the
divider until a reference edge) would shorten the tail and is not built.
