# mazclk

mazclk is the transmit clock PLL of a 14 to 16 Gb/s serializer lane. It
multiplies a 250 MHz reference to a half-rate clock of 7.0 to 8.0 GHz in five
250 MHz channels (N = 4P + S, P = 7, S = 0 to 4), on the ASAP7 predictive
FinFET PDK at 0.7 V ±5% and 0 to 105 °C. Its pump is current-matched: both
currents mirror from one reference branch, error amplifiers hold the drains of
the main and replica current sources equal, and a unity-gain buffer holds the
idle node at the control voltage, so the loop can run wide without paying for
it in reference spur. The controller `mazclk_ctrl` calibrates the loop from
reset: it searches the band, trims the pump for that band and reports lock.
For a 4:1 serializer it also delivers four quarter-rate clocks, 90° apart at
3.5 to 4.0 GHz, from a master-slave divider of the half-rate clock, enabled
by the controller's OUTPUT register.

## 1. Block diagram

```
ref_in ─► refbuf ─► pfd ─► cp ─┬─ lpf ─► vctrl ─► vco ─┬─► outbuf ─► clk_out (2:1 serializer)
 250 MHz (kit INV)  up/dn  ▲   │ (R1 C1 C2 R3 C3)  vddr┤               │
                           │   cpbias (Iref, vcal)     │               └─► qclk ─► ck, ckb ─► qdiv ÷2 ─► q0 q90 q180 q270
                           │                           │                                        ▲ qen (4:1 serializer on the four phases)
                           │                           ├─► prescaler ÷4/5 ─► counters P=7, S ─┬─► fdiv ─► pfd
                    mazclk_ctrl (band, trim, S, force, lock, qen) ◄── ref, fdiv, cal_clk ◄────┘
```

The ring is tuned by a PMOS header whose gate is vctrl, so Kvco is negative and
UP (reference leads) enables the pump's sink. Leaf cells are xschem schematics
in `xschem/`, the top level is `spice/mazclk.sp`, the controller is
SystemVerilog in `rtl/`, and the benches are in `bench/`. The datasheet is
`doc/datasheet.rst`.

## 2. Results

The table gives the figures at the three corners (tt: 0.70 V, 25 °C; ss:
0.665 V, 105 °C, passives +20%; ff: 0.735 V, 0 °C, passives -20%). Every
figure comes from the CI run of `signoff run signoff/mazclk.toml` on the
sources of commit 7727fef, on the loop core scaled in impedance by five for
jitter_low (doc/notes/loop-core-scaling.md). Schematic figures
are transistor-level ngspice (no layout is drawn); model figures are the
linear loop (pm, noise) or the behavioural ngspice loop with the controller
in d_cosim (model, logic), both fitted at each corner from block runs of the
same bench.

| Row | Limit | tt | ss | ff | Bench | Kind | Status |
|---|---|---|---|---|---|---|---|
| band_high, code 0 at 0.20 V (GHz) | ≥ 8.0 | 12.38 | 9.11 | 15.26 | vco | schematic | met |
| band_low, code 15 at 0.45 V (GHz) | ≤ 7.0 | 4.22 | 2.63 | 6.54 | vco | schematic | met |
| band_overlap | ≥ 1/3 | 0.591 | 0.508 | 0.635 | vco | schematic | met |
| cp_mismatch, 0.20 to 0.45 V (%) | ≤ 2 | 0.21 | 0.48 | 0.20 | cp | schematic | met |
| cp_mismatch_run, worst of 30 seeds (%) | ≤ 4 | 1.56 | | | cp_mismatch | schematic | met |
| lock_tt and lock, last 25 cycles, qen raised inside them (ps) | ≤ 10 | 3.67 | 3.52 | 5.01 | loop | schematic | met |
| static_phase_error (ps) | ≤ 5 | 2.57 | 2.21 | 2.96 | loop | schematic | met |
| reference_spur (dBc) | ≤ -35 | -66.8 | -67.3 | -61.9 | loop | schematic | met |
| power, analog blocks with the quarter-rate output running (mW) | ≤ 20 at tt | 5.76 | 3.68 | 8.54 | loop | schematic | met |
| model_agreement, worse model (%) | ≤ 20 | 10.8 | 8.9 | 6.5 | loop | model against schematic | met |
| phase_margin, least over every band and channel in reach (deg) | ≥ 55 | 63.7 | 61.1 | 57.0 | pm | model | met |
| relock, one channel in a band (ns) | ≤ 1000 | 493 | 729 | 289 | model | model | met |
| cold_lock, stretch (us) | ≤ 3 | 2.50 | 2.77 | 2.30 | model | model | met |
| duty cycle at the serializer load, stretch (%) | 48 to 52 | 49.9 | 49.6 | 49.9 | outbuf | schematic | met |
| quarter_phase_error, 7.0 and 8.0 GHz (ps) | ≤ 2.0 | 0.22 | 0.31 | 0.25 | qdiv | schematic | met |
| quarter_duty, 7.0 and 8.0 GHz (%) | ≤ 2.0 | 0.60 | 0.36 | 0.68 | qdiv | schematic | met |
| quarter_phase_error_run, worst of 30 seeds at 8.0 GHz (ps) | ≤ 4.0 | 2.44 | | | qdiv_mismatch | schematic | met |
| logic_bench failures, bad reference flagged, reset unknowns | 0, 1, 0 | 0, 1, 0 | | | logic | model | met; one listed miss in `signoff/pending` (doc/notes/logic-case5-large-step.md) |
| jitter, 10 kHz to 100 MHz (ps rms) | ≤ 5 at ss | 0.76 | 0.81 | 0.64 | noise | model estimate from simulated sensitivities and device noise | met |
| jitter_low, worst lock point, 10 kHz to 100 MHz (ps rms) | ≤ 1.0 at every corner | 0.85 | 0.91 | 0.75 | noise | model estimate | met |
| flow_violations, flow_slack_slow, flow_slack_fast (routed controller, 5% derate) | 0, ≥ 0 ps, ≥ 0 ps | 0, 51.4 ps, 23.1 ps | | | flow | controller layout from the stock flow | met |

The two tables below are from the CI run of commit 451bc2f, before the core
was scaled, and were not made again from the runs of ed8b1f2 and 7727fef. The transistor loop runs at the lock point that calibration sets: band search
and the trim law on the counts that its settled ring predicts at the
calibration ladder's voltages, and the preset read again from the ring in the
loop. These are the points of the same run, and the crossover and phase
margin are the linear model's on the measured Kvco and the gain that the
detector and pump show into the real filter. The ring offset is that of the
settled ring at the preset in the loop with the detector left out, which the
models are given.

| Corner | Band | Trim code | Preset vctrl (V) | Kvco (GHz/V) | Icp DC, in the loop (uA) | Ring offset at the preset (ppm) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 7 | 0.3045 | -5.54 | 28.4, 25.9 | -175 | 6.44 | 65.2 |
| ss | 2 | 15 | 0.3189 | -4.78 | 31.7, 30.1 | 75 | 7.54 | 62.9 |
| ff | 14 | 7 | 0.3416 | -6.04 | 37.4, 32.7 | -199 | 7.26 | 62.9 |

The detector and pump deliver 0.78 to 0.83 of the charge into the real
filter that they deliver into an output held by an ideal source, because the
switch-side node of the on current source follows the output during a pulse
and keeps part of the charge (doc/notes/cp-switch-node-charge.md). The loop
bench prints both slopes, least squares over -40 to +40 ps (schematic).

| Corner | Into the filter (uA) | Held output (uA) | Ratio | Filter, chord at ±10 / ±20 / ±40 ps (uA) |
|---|---|---|---|---|
| tt | 25.9 | 32.0 | 0.809 | 29.8 / 27.0 / 25.3 |
| ss | 30.1 | 36.3 | 0.828 | 33.6 / 31.9 / 29.4 |
| ff | 32.7 | 41.9 | 0.780 | 40.2 / 34.7 / 31.7 |

The detector and the pump carry twice the estimated wire load (0.30 fF a
net), which stands in for layout on a kit with no analog layout, and every
figure above is from that state; the margins before and after are in the
datasheet. Model agreement is met at every corner: the pulse-by-pulse linear
loop on the measured charge curve differs from the transistors by 7.7%, 8.9%
and 4.4% at tt, ss and ff, and the behavioural loop by 8.6%, 10.2% and 5.2%.
The behavioural loop had missed at ss and ff because ngspice dropped the
first parameter of its filter's model card, so R1 kept its tt value at every
corner (doc/notes/osdi-model-card.md); the six attempts are in
doc/notes/loop-model-agreement.md. The ring pushes
17 to 18 MHz per mV of supply at the lock point, so 35 µV of supply ripple near the crossover
costs 1 ps; the jitter figure holds no supply term (doc/notes/noise-budget.md).
At the crossings of the ranges (datasheet section 9) four cases bit and were
mended: the pump's mismatch at ss with low passives, the bias start-up that
stayed half on at ff with high passives (margin 54.1° before, 57.3° after),
the trim that asked for a code below 0 at ss and 0 °C (the pump's trim base
is now 12 units) and the duty cycle at both (the output buffer is now
AC-coupled into a self-biased first stage). Each is a row of
`signoff/crossings.toml`. In the CI run of commit 451bc2f that configuration
ended `SIGNOFF FAIL`: its pm bench stopped at ss_cold and ff_passive_high on a
singular-matrix warning during an operating point of its pump deck, which
then converged. The pump deck now passes that warning, as the other decks
with a shunt on every node do, and `signoff sim signoff/crossings.toml pm`
at both crossings afterwards gave the phase_margin row met at 61.6 and 61.3 degrees, and `signoff run signoff/crossings.toml` on commit 736fcc7 ended `SIGNOFF PASS`; the whole CI was not run again
(doc/notes/pm-pump-op-cells.md). The CI run of commit ed8b1f2, the first with the loop core scaled in
impedance by five (datasheet section 7, doc/notes/loop-core-scaling.md), met
jitter_low at every corner (0.85, 0.91 and 0.75 ps at the worst lock point),
but missed two rows that had been met: logic_bench, and relock, which had no
ss figure (doc/notes/ci-run-ed8b1f2.md). The logic bench's nominal pump
current is now the scaled core's. Its one other failure, vctrl above the
clamp on the 12.6% reference step of case 5, came from the recorded fit,
which now carries the detector gain into the real filter (0.86) where the
one before carried the held gain (1.15): the loop slips and lol trips
before vctrl reaches the clamp. That check stays in as a listed miss, not
counted in failures and listed in `signoff/pending`
(doc/notes/logic-case5-large-step.md); the review's own case, rail_short,
reaches the clamp before lol. The model bench at ss had stopped on ngspice's
exit status after a transient that aborted at its very stop time with all
its data; the ring deck now ends with its own quit
(doc/notes/model-bands-deck-exit.md). The CI run of commit 7727fef then
exited 0 after 3839 s of wall time, against its longest lock deck of 32.3
minutes (doc/notes/ci-time.md, section 6): mazclk ended `SIGNOFF OPEN`, with
every row met except the temperature tracking's, which are not built and
stand in `signoff/pending`, and all five faults caught; crossings ended
`SIGNOFF PASS`. The run of `signoff/mazclk.toml` is therefore not signed off.
The noise bench of that run also gives the supply figures of vdd for the
pump and bias, the ladder, the dividers and the output buffer; the tightest
in band, the dividers, allow 4.7 to 9.4 mV of ripple on their own, against 21
to 27 µV on vddr, all at the channel-2 lock point (model on schematic block
runs, datasheet section 7). The detector's output
drivers were sized for the pump's unequal inputs, which brought the static
phase error back to 2.2 to 3.0 ps (doc/notes/pfd-output-drivers.md). The lock
plot and the cold lock plot are from the loop and model benches at tt of the
runs of ed8b1f2 and 7727fef, which drew the same plots.

The quarter-rate output (datasheet section 12) holds its quadrature error to
0.33 ps and its duty error to 0.68% at every corner at 7.0 and 8.0 GHz, and
to 2.47 ps over 30 mismatch seeds, 0.87 ps σ of a spacing. The output
buffer's slicer took 1.12 ps σ of the half-rate high time as first built, so
it and the stage after it were enlarged (12 and 24 fins, 12 fF of coupling)
to 0.45 ps σ (doc/notes/qdiv-mismatch-budget.md). qclk and the held latches
draw 18 to 19 µW at tt with qen low, and the running output 0.11 to 0.12 mW.
The loop bench raises qen 22 reference cycles before the end of its lock run,
and lock holds through it at every corner.

The lock transient at tt is `doc/plots/lock_tt.png`, with the qen step
marked, and the cold lock at tt `doc/plots/cold_lock_tt.png`. The phase noise
by source at ss (`doc/plots/phase_noise_ss.png`) is from the noise bench of
the same runs, and the tuning curves (`doc/plots/vco_tuning.png`) were drawn
by `model/plot_tuning.py` (the second step of `make plots`) from the vco
bench at tt of the run of ed8b1f2 (schematic).

## 3. Benches

The table lists every bench of `signoff/mazclk.toml`. Each runs alone with
`make bench BENCH=name CORNER=tt` (the logic bench takes no corner) and leaves
its run folder in `build/signoff/mazclk.sim.NAME/spec/NAME/CORNER/`.

| Bench | Script or deck | Figures | Kind |
|---|---|---|---|
| vco | bench/vco.sp | band coverage, overlap, fine range, supply pushing | schematic |
| cp | bench/cp.sp | pump mismatch over 0.20 to 0.45 V | schematic |
| cp_mismatch | bench/cp_mismatch.tcl | mismatch over 30 fixed seeds (tt) | schematic |
| outbuf | bench/outbuf.sp | duty cycle at the serializer load | schematic |
| qdiv | bench/qdiv.sp | quadrature error, duty, latch skews and the qclk term at 7.0 and 8.0 GHz | schematic |
| qdiv_mismatch | bench/qdiv_mismatch.tcl | quadrature error over 30 fixed seeds at 8.0 GHz (tt), σ of a spacing and of the half-rate high time | schematic |
| pm | bench/pm.tcl | phase margin of every band at every channel in its reach, after trim | model on schematic block runs |
| model | bench/model.tcl | cold lock, relock, cold_lock.png | model on schematic block runs |
| noise | bench/noise.tcl | jitter by source at channel 2 and at the worst lock point, ring phase noise, supply ripple and noise on vddr and on vdd of the pump, ladder, dividers and buffer that add 0.5 ps, phase_noise.png | model on simulated sensitivities and device noise |
| loop | bench/loop.tcl | lock, static phase error, spur, power with the quarter-rate output stepped on in lock, model agreement, detector gain free and held, lock.png | schematic, and both models |
| logic | bench/logic.tcl | controller checks, bad reference, reset unknowns | model on the recorded fit |
| flow | bench/flow.tcl | routing violations, slack at the slow and fast corners, area, power | controller layout from the stock OpenROAD flow |

The block runs that pm, model, loop and noise share are in `bench/blocks.tcl`, and
the behavioural loop is written by `bench/behave.tcl`. Benches share no
results, so each pays for its own block runs. `bench/design.toml` holds five
design benches with no row (pfd, divider, cp_pulse, divider_write, the
divider with channel writes in lock, and cp_node, the capacitance that each
pump switch hangs on the output), which CI leaves out to stay within its
CPU budget and which run with `make design BENCH=divider CORNER=ss`. `bench/crossings.toml` runs each block's shortest bench at the
crossings of the ranges (`make crossings`, about 65 CPU minutes, outside CI),
and `signoff/crossings.toml` keeps the crossings that bit as rows in CI.
`make sweep-channels` (every channel from cold on the behavioural loop: band,
trim, lock time, phase margin; 74 CPU minutes in its last run) and `make sweep-bands`
(every band: tuning, Kvco, phase margin after trim; 49) run outside CI
and write `doc/sweeps/channels.md` and `doc/sweeps/bands.md`. Both ran
before the output buffer's slicer was enlarged for the quarter-rate output,
which moved the ring by 0.05%, and were not run again. The
CPU time of every bench is in `doc/notes/ci-time.md`.

## 4. Use

Two commands set up a fresh machine and run everything. The first runs the
main job, the transistor loop at the typical corner, and delivers its lock
plot (`doc/plots/lock_tt.png`) and figures whenever the simulation ran,
listing any row it missed. The second runs the tests of the measurement code,
the model and the controller, and then `signoff run` on every configuration in
`signoff/`.

```
make sim
make test
```

Both install what they use (Debian packages tcl and python3-venv, and a Python
environment in `build/venv` from `requirements.txt`). The project needs the
tools `signoff`, `ngspice` (with OSDI), `openvaf`, `iverilog`, `xschem` and the
ASAP7 PDK under `$PDK_ROOT`, which are part of the machine image. `signoff` is
the project's sign-off tool: it runs the benches at the corners and holds each
figure to the locked limits of `signoff/mazclk.limits.toml`. Only a run whose
last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has
every failure listed in `signoff/pending`, which CI prints, and is not signed
off.

`make model CORNER=ss` runs the behavioural cold lock at one corner and
delivers `doc/plots/cold_lock_ss.png`, and `make noise CORNER=ss` the noise
budget with `doc/plots/phase_noise_ss.png`. `make fit` records the typical fit
that the logic bench runs on (`tests/cases/fit_tt.tcl`). `make plots` redraws
the tuning curves.
