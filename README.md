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
                           │   │   └ c1 ─► vcmp ─► above, below         └─► qclk ─► ck, ckb ─► qdiv ÷2 ─► q0 q90 q180 q270
                           │   cpbias (Iref, vcal, taps)│                                       ▲ qen (4:1 serializer on the four phases)
                           │                           ├─► prescaler ÷4/5 ─► counters P=7, S ─┬─► fdiv ─► pfd
                    mazclk_ctrl (band, trim, S, force, lock, qen) ◄── ref, fdiv, cal_clk ◄────┘
```

The ring is tuned by a PMOS header whose gate is vctrl, so Kvco is negative and
UP (reference leads) enables the pump's sink. Two window comparators (vcmp)
watch c1 against ladder taps at vcal_mid ± 20 mV, for the temperature
tracking, whose DAC and controller are not in the product yet. Leaf cells are xschem schematics
in `xschem/`, the top level is `spice/mazclk.sp`, the controller is
SystemVerilog in `rtl/`, and the benches are in `bench/`. The datasheet is
`doc/datasheet.rst`, and the design notes are indexed by block in
`doc/notes/README.md`.

## 2. Results

The table gives every row of `signoff/mazclk.toml` as the CI run of commit
6c555ce measured it (`bash .ci/run` on a fresh clone with an empty HOME,
`signoff run signoff/mazclk.toml`) at the three corners (tt: 0.70 V, 25 °C;
ss: 0.665 V, 105 °C, passives +20%; ff: 0.735 V, 0 °C, passives -20%).
Schematic figures are transistor-level ngspice with the wire loads of the
detector and the pump doubled in place of layout, which is not drawn. Model
figures are the linear loop (pm, noise) or the behavioural loop with the
controller in d_cosim (model, logic), fitted at each corner from block runs
on the schematic in the same bench. Extracted figures are the controller's
routed layout with the stock flow's extraction.

| Row | Limit | tt | ss | ff | Bench | Kind | Status |
|---|---|---|---|---|---|---|---|
| band_high, code 0 at 0.20 V (GHz) | ≥ 8.0 | 12.39 | 9.11 | 15.26 | vco | schematic | met |
| band_low, code 15 at 0.45 V (GHz) | ≤ 7.0 | 4.22 | 2.63 | 6.54 | vco | schematic | met |
| band_overlap | ≥ 1/3 | 0.590 | 0.508 | 0.634 | vco | schematic | met |
| cp_mismatch, code 21 (the pump's nominal 33 units), 0.20 to 0.45 V (%) | ≤ 2 | 0.21 | 0.48 | 0.20 | cp | schematic | met |
| cp_mismatch_run, code 21, worst of 30 seeds (%) | ≤ 4 | 1.56 | | | cp_mismatch | schematic | met |
| lock_tt and lock, last 25 cycles, qen raised inside them (ps) | ≤ 10 | 3.66 | 3.46 | 5.01 | loop | schematic | met |
| static_phase_error (ps) | ≤ 5 | 2.56 | 2.16 | 2.96 | loop | schematic | met |
| reference_spur (dBc) | ≤ -35 | -66.8 | -67.3 | -61.8 | loop | schematic | met |
| power, analog blocks with the quarter-rate output running (mW) | ≤ 20 at tt | 5.76 | 3.68 | 8.53 | loop | schematic | met |
| model_agreement, worse model (%) | ≤ 20 | 11.0 | 9.2 | 6.7 | loop | model | met |
| phase_margin, least over every band and channel in reach (deg) | ≥ 55 | 63.7 | 61.1 | 56.9 | pm | model | met |
| relock, worst one-channel write in a band (ns) | ≤ 1000 | 497 | 757 | 449 | model | model | met |
| cold_lock, stretch (us) | ≤ 3 | 2.50 | 2.77 | 2.28 | model | model | met |
| duty cycle at the serializer load, stretch (%) | 48 to 52 | 49.9 | 49.6 | 49.9 | outbuf | schematic | met |
| quarter_phase_error, 7.0 and 8.0 GHz (ps) | ≤ 2.0 | 0.17 | 0.32 | 0.30 | qdiv | schematic | met |
| quarter_duty, 7.0 and 8.0 GHz (%) | ≤ 2.0 | 0.60 | 0.36 | 0.68 | qdiv | schematic | met |
| quarter_phase_error_run, worst of 30 seeds at 8.0 GHz (ps) | ≤ 4.0 | 2.43 | | | qdiv_mismatch | schematic | met |
| logic_bench failures, bad reference flagged, reset unknowns | 0, 1, 0 | 0, 1, 0 | | | logic | model | met, with one listed miss in `signoff/pending` (doc/notes/logic-case5-large-step.md) |
| jitter, 10 kHz to 100 MHz (ps rms) | ≤ 5 at ss | 0.76 | 0.81 | 0.64 | noise | model | met |
| jitter_low, worst lock point, 10 kHz to 100 MHz (ps rms) | ≤ 1.0 at every corner | 0.85 | 0.91 | 0.75 | noise | model | met |
| flow_violations, flow_slack_slow, flow_slack_fast (routed controller, 5% derate) | 0, ≥ 0 ps, ≥ 0 ps | 0, 51.4 ps, 23.1 ps | | | flow | extracted | met |

Every row built is met at every corner, and all five planted faults are
caught. The relock row judges the worst of every one-channel write between
channels that share a band, both ways, at every lock point that calibration
or a write can set (20, 14 and 26 writes): band 8 channel 1 to 0 at tt, band
3 channel 2 to 1 at ss and band 15 channel 2 to 3 at ff. The temperature
tracking was not built in that run and stood in `signoff/pending`, so the
run ended `SIGNOFF OPEN` and is not signed off. Since then the window
comparators are in the top (datasheet, section 13). A tracking DAC of header
slices was built and measured: it met the range rows, missed track_step and
track_monotonic, and moved the phase margin at ff below its row, so it was
withdrawn from the vco, and every tracking and drift row stays in
`signoff/pending` (`doc/notes/track-dac-sizing.md`). The CI run of commit
23066f7, with the comparators in the top, met every built row at every
corner; its loop figures moved by up to 2 dB of spur and 0.36 ps of static
phase error against the table, as `signoff/pending` lists
(vcmp_kick_and_cost). Only a run whose last line is
`SIGNOFF PASS` is signed off. `signoff/crossings.toml`, which keeps the
crossings of the ranges that bit as rows, ended `SIGNOFF PASS` in the same
run. The ripple and noise that each supply path may carry (vddr and every
vdd path, each with 0.5 ps rms of its own) are given in the datasheet
(section 7, Supply), and the runs before this one in
`doc/notes/run-history.md`.

## 3. Benches

The table lists every bench of `signoff/mazclk.toml`. Each runs alone with
`make bench BENCH=name CORNER=tt` (the logic and flow benches take no corner)
and leaves its run folder in `build/signoff/mazclk.sim.NAME/spec/NAME/CORNER/`.

| Bench | Script or deck | Figures | Kind |
|---|---|---|---|
| vco | bench/vco.sp | band coverage, overlap, fine range, supply pushing | schematic |
| cp | bench/cp.sp | pump mismatch over 0.20 to 0.45 V (the row) and over 0.15 to 0.50 V | schematic |
| cp_mismatch | bench/cp_mismatch.tcl | mismatch over 30 fixed seeds (tt) | schematic |
| outbuf | bench/outbuf.sp | duty cycle at the serializer load, from settled band plates | schematic |
| qdiv | bench/qdiv.sp | quadrature error, duty, latch skews and the qclk term at 7.0 and 8.0 GHz | schematic |
| qdiv_mismatch | bench/qdiv_mismatch.tcl | quadrature error over 30 fixed seeds at 8.0 GHz (tt), σ of a spacing and of the half-rate high time | schematic |
| pm | bench/pm.tcl | phase margin of every band at every channel in its reach, after trim | model on schematic block runs |
| model | bench/model.tcl | cold lock, relock (every one-channel write in a band on the pulse-by-pulse model, the worst on the behavioural loop), cold_lock.png | model on schematic block runs |
| noise | bench/noise.tcl | jitter by source at channel 2 and at the worst lock point, ring phase noise, the ripple and noise on each supply path whose own jitter is 0.5 ps rms, at channel 2 and at the worst lock point, phase_noise.png | model on simulated sensitivities and device noise |
| loop | bench/loop.tcl | lock, static phase error, spur, power with qen raised 22 reference cycles before the end of the lock run, model agreement, detector gain free and held, lock.png | schematic, and both models |
| track | bench/track.tcl | the tracking path's need: every channel calibrated at 0 and at 105 °C and read at the other end with the supply drifted by 2%, the worst channel each way (no DAC is in the vco, so no range or step) | schematic |
| track_mismatch | bench/track_mismatch.tcl | window comparators' trip points and kick over 30 fixed seeds (tt) | schematic |
| logic | bench/logic.tcl | controller checks, bad reference, reset unknowns | model on the recorded fit |
| flow | bench/flow.tcl | routing violations, slack at the slow and fast corners, area, power | controller layout from the stock OpenROAD flow |

The block runs that pm, model, loop and noise share are in
`bench/blocks.tcl`, and the behavioural loop is written by
`bench/behave.tcl`. Benches share no results, so each pays for its own block
runs. The CPU time of every bench is in `doc/notes/ci-time.md`.

Three further configurations run outside CI. `bench/design.toml` holds six
design benches with no row, which run with `make design BENCH=divider
CORNER=ss`. They are listed below.

| Bench | Deck | Figures |
|---|---|---|
| pfd | bench/pfd.sp | detector reset width, up and dn widths for a lag and a lead, skews and edge times |
| divider | bench/divider.sp | count of every channel code, highest input frequency, current and delays |
| cp_pulse | bench/cp_pulse.sp | net charge of the pump with both switches pulsed |
| divider_write | bench/divider_write.sp | channel writes in lock against the swallow counter's reload |
| cp_node | bench/cp_node.sp | capacitance that each pump switch hangs on the output |
| force_settle | bench/force_settle.sp | C1 and the pump node after the calibration force, at the end of the controller's wait |

`bench/crossings.toml` runs each block's shortest bench at the crossings of
the ranges (`make crossings`, about 65 CPU minutes), and
`signoff/crossings.toml` keeps the crossings that bit as rows in CI.
`bench/sweeps.toml` holds the channel sweep (`make sweep-channels`, every
channel from cold on the behavioural loop with its band, trim, lock time and
phase margin, 74 CPU minutes in its last run) and the band sweep (`make
sweep-bands`, every band's tuning, Kvco and phase margin after trim, 49 CPU
minutes), which write `doc/sweeps/channels.md` and `doc/sweeps/bands.md`.
Both sweeps last ran on the unscaled core, before the output buffer's slicer
was enlarged for the quarter-rate output, and were not run again.

## 4. Use

Two commands set up a fresh machine and run everything. The first runs the
main job, the transistor loop at the typical corner, prints a progress line
every half minute (the block runs, then the lock deck's CPU minutes, since
signoff's ngspice set-up hides the simulated time), and delivers
the lock plot (`doc/plots/lock_tt.png`) and the figures whenever the
simulation ran, listing any row it missed. The second runs the tests of the
measurement code, the model and the controller, and then `signoff run` on
every configuration in `signoff/`.

```
make sim
make test
```

Both install what they use (Debian packages tcl and python3-venv, and a
Python environment in `build/venv` from `requirements.txt`). The project
needs the tools `signoff`, `ngspice` (with OSDI), `openvaf`, `iverilog`,
`xschem`, the stock OpenROAD flow under `$FLOW_HOME` (`openroad`, `yosys`,
`klayout`) and the ASAP7 PDK under `$PDK_ROOT`, which are part of the machine
image. `signoff` is the project's sign-off tool. It runs the benches at the
corners and holds each figure to the locked limits of
`signoff/mazclk.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off. A run that ends `SIGNOFF OPEN` has every failure listed in
`signoff/pending`, which CI prints, and is not signed off.

The decks take `{vdd}`, `rscale`, `cscale` and the device models from
`signoff`, and the ASAP7 devices are OSDI instances named with a leading N,
so a deck is run with `signoff sim`, not with plain ngspice.

`make model CORNER=ss` runs the behavioural cold lock at one corner and
delivers `doc/plots/cold_lock_ss.png`, and `make noise CORNER=ss` the noise
budget with `doc/plots/phase_noise_ss.png`. `make fit` records the typical
fit that the logic bench runs on (`tests/cases/fit_tt.tcl`). `make plots`
redraws the tuning curves (`doc/plots/vco_tuning.png`) from the vco bench at
tt. The committed lock and cold lock plots at tt, the phase noise plot at ss and
the tuning curves (from the vco bench at tt) are from the CI run of
6c555ce.
