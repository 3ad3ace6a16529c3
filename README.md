# mazclk

mazclk is the transmit clock PLL of a 14 to 16 Gb/s serializer lane. It
multiplies a 250 MHz reference to a half-rate clock of 7.0 to 8.0 GHz in five
250 MHz channels (N = 4P + S, P = 7, S = 0 to 4), on the ASAP7 predictive
FinFET PDK at 0.7 V ±5% and 0 to 105 °C. Its pump is current-matched: both
currents mirror from one reference branch, error amplifiers hold the drains of
the main and replica current sources equal, and a unity-gain buffer holds the
idle node at the control voltage, so the loop can run wide without paying for
it in reference spur.

## 1. Block diagram

```
ref_in ─► refbuf ─► pfd ─► cp ─┬─ lpf ─► vctrl ─► vco ─┬─► outbuf ─► clk_out (serializer)
 250 MHz (kit INV)  up/dn  ▲   │ (R1 C1 C2 R3 C3)      │
                           │   cpbias (Iref, vcal taps) ├─► prescaler ÷4/5 ─► counters P=7, S ─┬─► fdiv ─► pfd
                    control words (band, trim, S, force) tied in the transistor loop ◄────────┘
```

The ring is tuned by a PMOS header whose gate is vctrl, so Kvco is negative and
UP (reference leads) enables the pump's sink. Leaf cells are xschem schematics
in `xschem/`, the top level is `spice/mazclk.sp`, and the benches are in
`bench/`.

## 2. Results

The table gives the figures at the three corners (tt: 0.70 V, 25 °C; ss:
0.665 V, 105 °C, passives +20%; ff: 0.735 V, 0 °C, passives -20%). Every
figure is from the schematic (no layout is drawn), and every one comes from
the CI run of `signoff run signoff/mazclk.toml` on the current sources. Each
row names its bench.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| band_high, code 0 at 0.20 V (GHz) | ≥ 8.0 | 11.89 | 8.72 | 14.70 | vco | met |
| band_low, code 15 at 0.45 V (GHz) | ≤ 7.0 | 4.21 | 2.63 | 6.53 | vco | met |
| band_overlap | ≥ 1/3 | 0.611 | 0.529 | 0.663 | vco | met |
| fine range, least band (%) | (≥ 12, plan) | 13.5 | 12.2 | 12.5 | vco | printed |
| cp_mismatch, 0.20 to 0.45 V (%) | ≤ 2 | 0.22 | 0.93 | 0.21 | cp | met |
| cp_mismatch_run, worst of 30 seeds (%) | ≤ 4 | 3.31 | | | cp_mismatch | met |
| lock_tt and lock, last 25 cycles (ps) | ≤ 10 | 2.85 | 44.4 | 5.23 | loop | met at tt and ff |
| static_phase_error (ps) | ≤ 5 | 1.78 | 29.9 | 3.60 | loop | met at tt and ff |
| reference_spur (dBc) | ≤ -35 | -69.1 | -49.9 | -62.9 | loop | met |
| power, analog blocks (mW) | ≤ 20 at tt | 1.30 | 0.88 | 1.85 | loop | met |
| model_agreement (%) | ≤ 20 | 42.0 | 96.0 | 13.7 | loop | met at ff only |
| duty cycle at the serializer load (%) | 48 to 52, stretch | 49.0 | 51.6 | 48.9 | outbuf | met |
| relock, phase margin, jitter, cold lock | | | | | model | not built |
| controller bench, reset test, flow | | | | | logic, flow | not built |

The loop bench picks its operating point from its own block runs at each
corner, as the controller will. These are the points of the same run, and the
crossover and phase margin are the linear model's on the measured Kvco and
pump current (model).

| Corner | Band | Preset vctrl (V) | Kvco (GHz/V) | Trim code | Icp (uA) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 0.288 | -4.79 | 8 | 35.7 | 7.62 | 64.4 |
| ss | 2 | 0.272 | -3.90 | 14 | 35.0 | 7.19 | 63.4 |
| ff | 14 | 0.342 | -5.53 | 5 | 41.3 | 8.32 | 63.1 |

At ss the transistor loop settles far more slowly than the linear model, and
it still holds 19 ps of phase error at the end of the 200 ns run, so lock and
static phase error are unmet there. The loop gain on transistors appears to
be lower than the measured pump current gives, most at ss
(doc/notes/loop-model-agreement.md). Model agreement is unmet at tt and ss. Every unmet row and every part not yet
built is listed in `signoff/pending`, so the run ends `SIGNOFF OPEN` and is not
signed off. The lock transient at tt is in `doc/plots/lock_tt.png` and the
tuning curves in `doc/plots/vco_tuning.png`.

## 3. Use

Two commands set up a fresh machine and run everything. The first runs the
main job, the transistor loop at the typical corner with its lock plot
(`doc/plots/lock_tt.png`). The second runs the measurement tests and then
`signoff run` on every configuration in `signoff/`.

```
make sim
make test
```

Both install what they use (Debian packages tcl and python3-venv, and a Python
environment in `build/venv` from `requirements.txt`). The project needs the
tools `signoff`, `ngspice` (with OSDI), `xschem` and the ASAP7 PDK under
`$PDK_ROOT`, which are part of the machine image. `signoff` is the project's
sign-off tool: it runs the benches at the corners and holds each figure to the
locked limits of `signoff/mazclk.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure
listed in `signoff/pending`, which CI prints, and is not signed off.

One bench at one corner runs with `make bench BENCH=vco CORNER=ss`.
