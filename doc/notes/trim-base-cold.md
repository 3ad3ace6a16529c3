# Trim base lowered to 12 units for the slow, cold ring

At ss_cold (ss, 0.665 V, 0 °C, passives +20%) the ring is faster and steeper
than at the signed-off ss, with Kvco of 7.1 to 8.7 GHz/V at the lock points
against 3.8 to 5.5 GHz/V. The pm bench found counts of 491 and 423 at vcal_lo
and vcal_hi for channel 0, a difference of 68, for which the trim law
round(1045/Δ) asks for 15 units of 1.5 µA. The pump's base was 16 units, so
the law gave code −1, the controller would have set cal_fail, and channel 0
would never have been released (range-crossings.md, section 3.3). A
difference of 67 was the largest that still gave code 0, and all five
channels at ff_passive_high sat at 64 to 67.

## 1. Change

The base arrays of the pump (main sink N5 and R5, main source N11 and R11,
replica sink N17 and R17, replica source N23 and R23) went from 16 units
(1024 fins, 2.5 kΩ) to 12 units (768 fins, 3.333 kΩ), so the pump gives
Icp = 1.5 µA × (12 + code), 18 to 64.5 µA at tt. The law became
code = clamp(round(1045/Δ) − 12, 0, 31) in `rtl/mazclk_trimlaw.sv` (parameter
BASE, numerator 2M − 23Δ), `model/mazclk/loop.py` (TRIM_BASE, which
`calib.py` uses), `tb/ctrl_tb.sv` and `tb/datapath_test.sv`. A channel
therefore gets the same current as before at a code four higher, so the
signed-off corners keep their loop, and only a channel that the old base
clamped changes. Code 0 now serves a difference of up to 90 counts (a chord
Kvco near 10 GHz/V at N = 28), and code 31 one down to 25, which every
channel at every corner and crossing exceeds (the least is 33, at
ss_passive_low).

The pump benches keep their currents: the cp bench and cp_mismatch run at
code 21 (33 units, the former code 17) and the pulse bench at codes 12 and 21
(24 and 33 units, the former 8 and 17). The register TRIM still resets to
code 16, the middle of the range, which is now 28 units.

## 2. Results

`signoff sim bench/crossings.toml pm --corner ss_cold,ff_passive_high` (with
the cpbias mend of `cp-bias-start-up-release.md`) gives the codes below, every
channel passing.

| Crossing | Channel | Δ | Code | Units | Kvco (GHz/V) | Icp in loop (µA) | Margin (deg) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 68 | 3 | 15 | −8.32 | 20.8 | 58.9 |
| ss_cold | 1 | 65 | 4 | 16 | −7.58 | 22.1 | 60.1 |
| ss_cold | 2 | 65 | 4 | 16 | −8.70 | 22.2 | 58.1 |
| ss_cold | 3 | 63 | 5 | 17 | −8.18 | 23.5 | 58.8 |
| ss_cold | 4 | 61 | 5 | 17 | −7.07 | 23.4 | 61.8 |
| ff_passive_high | 0 to 4 | 64 to 67 | 4 | 16 | −6.08 to −8.67 | 24.4 to 24.5 | 57.3 to 61.4 |

The pm bench now fails, with the channels named, when calibration would flag
any channel, because such a channel is never released and has no margin
after trim. Both crossings are held by the phase_margin row of
`signoff/crossings.toml`, which CI runs.
