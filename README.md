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

## 1. Block diagram

```
ref_in ─► refbuf ─► pfd ─► cp ─┬─ lpf ─► vctrl ─► vco ─┬─► outbuf ─► clk_out (serializer)
 250 MHz (kit INV)  up/dn  ▲   │ (R1 C1 C2 R3 C3)      │
                           │   cpbias (Iref, vcal taps) ├─► prescaler ÷4/5 ─► counters P=7, S ─┬─► fdiv ─► pfd
                    mazclk_ctrl (band, trim, S, force, lock) ◄── ref, fdiv, cal_clk ◄───────────┘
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
sources of commit 13d4877, except the jitter at tt and ff, which CI does not
run (its row holds at ss), from `signoff sim signoff/mazclk.toml noise
--corner tt,ff` on the same commit. Schematic figures are transistor-level ngspice (no layout is
drawn); model figures are the linear loop (pm) or the behavioural ngspice loop
with the controller in d_cosim (model, logic), both fitted at each corner from
block runs of the same bench.

| Row | Limit | tt | ss | ff | Bench | Kind | Status |
|---|---|---|---|---|---|---|---|
| band_high, code 0 at 0.20 V (GHz) | ≥ 8.0 | 12.25 | 9.00 | 15.12 | vco | schematic | met |
| band_low, code 15 at 0.45 V (GHz) | ≤ 7.0 | 4.21 | 2.63 | 6.53 | vco | schematic | met |
| band_overlap | ≥ 1/3 | 0.602 | 0.519 | 0.647 | vco | schematic | met |
| cp_mismatch, 0.20 to 0.45 V (%) | ≤ 2 | 0.21 | 0.48 | 0.20 | cp | schematic | met |
| cp_mismatch_run, worst of 30 seeds (%) | ≤ 4 | 3.12 | | | cp_mismatch | schematic | met |
| lock_tt and lock, last 25 cycles (ps) | ≤ 10 | 3.00 | 2.84 | 3.59 | loop | schematic | met |
| static_phase_error (ps) | ≤ 5 | 2.16 | 1.67 | 1.89 | loop | schematic | met |
| reference_spur (dBc) | ≤ -35 | -69.8 | -68.5 | -63.5 | loop | schematic | met |
| power, analog blocks (mW) | ≤ 20 at tt | 1.25 | 0.83 | 1.83 | loop | schematic | met |
| model_agreement, worse model (%) | ≤ 20 | 7.6 | 10.2 | 5.0 | loop | model against schematic | met |
| phase_margin, least over every band and channel in reach (deg) | ≥ 55 | 63.7 | 60.2 | 57.3 | pm | model | met |
| relock, one channel in a band (ns) | ≤ 1000 | 509 | 741 | 293 | model | model | met |
| cold_lock, stretch (us) | ≤ 3 | 2.51 | 2.73 | 2.32 | model | model | met |
| duty cycle at the serializer load, stretch (%) | 48 to 52 | 50.1 | 50.1 | 50.1 | outbuf | schematic | met |
| logic_bench failures, bad reference flagged, reset unknowns | 0, 1, 0 | 0, 1, 0 | | | logic | model | met |
| jitter, 10 kHz to 100 MHz (ps rms) | ≤ 5 at ss | 1.80 | 1.85 | 1.52 | noise | model estimate from simulated sensitivities and device noise | met |
| flow_violations, flow_slack_slow, flow_slack_fast (routed controller, 5% derate) | 0, ≥ 0 ps, ≥ 0 ps | 0, 47.5 ps, 27.2 ps | | | flow | controller layout from the stock flow | met |

The transistor loop runs at the lock point that calibration sets: band search
and the trim law on the counts that its settled ring predicts at the
calibration ladder's voltages, and the preset read again from the ring in the
loop. These are the points of the same run, and the crossover and phase
margin are the linear model's on the measured Kvco and the gain that the
detector and pump show into the real filter. The ring offset is that of the
settled ring at the preset in the loop with the detector left out, which the
models are given.

| Corner | Band | Trim code | Preset vctrl (V) | Kvco (GHz/V) | Icp DC, in the loop (uA) | Ring offset at the preset (ppm) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 7 | 0.3051 | -5.55 | 28.4, 25.7 | -165 | 6.43 | 65.2 |
| ss | 2 | 15 | 0.3191 | -4.79 | 31.7, 30.1 | 88 | 7.56 | 62.8 |
| ff | 14 | 7 | 0.3425 | -6.07 | 37.4, 32.7 | -193 | 7.29 | 62.9 |

The detector and pump deliver 0.78 to 0.83 of the charge into the real
filter that they deliver into an output held by an ideal source, because the
switch-side node of the on current source follows the output during a pulse
and keeps part of the charge (doc/notes/cp-switch-node-charge.md). The loop
bench prints both slopes, least squares over -40 to +40 ps (schematic).

| Corner | Into the filter (uA) | Held output (uA) | Ratio | Filter, chord at ±10 / ±20 / ±40 ps (uA) |
|---|---|---|---|---|
| tt | 25.7 | 32.0 | 0.805 | 29.9 / 27.0 / 25.2 |
| ss | 30.1 | 36.3 | 0.828 | 33.6 / 31.9 / 29.4 |
| ff | 32.7 | 41.9 | 0.780 | 40.1 / 34.7 / 31.7 |

The detector and the pump carry twice the estimated wire load (0.30 fF a
net), which stands in for layout on a kit with no analog layout, and every
figure above is from that state; the margins before and after are in the
datasheet. Model agreement is met at every corner: the pulse-by-pulse linear
loop on the measured charge curve differs from the transistors by 7.6%, 8.6%
and 4.4% at tt, ss and ff, and the behavioural loop by 6.9%, 10.2% and 5.0%.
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
`signoff/crossings.toml`, which ends `SIGNOFF PASS`. The quarter-rate
output and the temperature tracking, with their rows, are listed in
`signoff/pending`, so the run of
`signoff/mazclk.toml` ends `SIGNOFF OPEN` and is not signed off. The four
planted faults were caught (bandsearch_farther_neighbour by the logic bench
with 37 failures, filter_c1_decade by phase_margin at 9.9 to 19.8 degrees,
replica_resistor_value by cp_mismatch at 7.3 to 8.2%, ctrl_route_single_pass
by flow_violations with 52 violations). The figures are from the CI run of
commit 13d4877, and the lock plot and the cold lock plot are from that run's
loop and model benches at tt. The lock transient at tt is `doc/plots/lock_tt.png`, the cold
lock at tt `doc/plots/cold_lock_tt.png`, the phase noise by source at ss
`doc/plots/phase_noise_ss.png` and the tuning curves
`doc/plots/vco_tuning.png`.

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
| pm | bench/pm.tcl | phase margin of every band at every channel in its reach, after trim | model on schematic block runs |
| model | bench/model.tcl | cold lock, relock, cold_lock.png | model on schematic block runs |
| noise | bench/noise.tcl | jitter by source, ring phase noise, supply ripple for 1 ps, phase_noise.png | model on simulated sensitivities and device noise |
| loop | bench/loop.tcl | lock, static phase error, spur, power, model agreement, detector gain free and held, lock.png | schematic, and both models |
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
and write `doc/sweeps/channels.md` and `doc/sweeps/bands.md`. The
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
