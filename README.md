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

RESULTS_TABLE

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
