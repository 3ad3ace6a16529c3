# vco: band plan and measured figures

## 1. Design

The ring has three slvt inverters of 144 fins (PMOS and NMOS) at l = 72 nm.
It is supplied from vring, which two slvt headers at l = 20 nm feed from vdd:
a fixed header of 42 fins with its gate at vss carries most of the current,
and a header of 70 fins with its gate at vctrl trims it, so the frequency
falls as vctrl rises. Each of o1, o2 and o3 carries the same 4-bit bank of an
rvt switch of 6k fins in series with a capacitor of k Cu (k = 1, 2, 4, 8,
Cu = 7.8 fF, scaled by cscale), and the same rvt inverter of 2/2 fins (outbuf
and prescaler inputs, and the dummy on o3). The sizes are given in the table
below.

| Device | Model | l | Fins | Reason |
|---|---|---|---|---|
| Fixed header | pmos_slvt | 20 nm | 42 | carries most of the ring current |
| vctrl header | pmos_slvt | 20 nm | 70 | fine range of 12% or more at every corner |
| Ring inverter, each side | slvt | 72 nm | 144 | top band near 11.9 GHz at tt, low flicker noise |
| Band switch, weight k | nmos_rvt | 20 nm | 6k | on resistance narrows the step at ss |
| Dummy on o3 | rvt | 20 nm | 2/2 | equal loads on the three nodes |

The ring is lightly starved (vring about 0.55 V at tt) and runs from vdd
without a fixed load capacitor. The channel length is above the twice-minimum
guideline because the slvt ring at 40 nm ran at 17 to 19 GHz on the top band, far above
the band plan.

## 2. Bench figures

The vco bench (`signoff sim signoff/mazclk.toml vco`) gives the figures in the
table below, all on the schematic.

| Corner | band_high_ghz | band_low_ghz | overlap_min | fine_min_pct |
|---|---|---|---|---|
| tt | 11.89 | 4.21 | 0.611 | 13.5 |
| ss | 8.72 | 2.63 | 0.529 | 12.2 |
| ff | 14.70 | 6.53 | 0.663 | 12.5 |

The closest margins are band_high at ss (9% above 8.0 GHz) and band_low at ff
(7% below 7.0 GHz). Against tt the top band moves by -27% and +24% and the
bottom band by -38% and +55%, which section 3 of vco-corner-spread.md allowed
for.

## 3. Bands

|Kvco| is the slope at 0.325 V of the parabola through the three points, and
the gain is negative (higher vctrl, lower frequency). The supply current is
that of the vco cell alone.

The frequencies at tt are given in the table below.

| Code | 0.20 V (GHz) | 0.325 V (GHz) | 0.45 V (GHz) | \|Kvco\| at 0.325 V (GHz/V) | Supply current at 0.325 V (mA) |
|---|---|---|---|---|---|
| 0 | 11.89 | 11.30 | 10.36 | 6.11 | 1.274 |
| 1 | 11.31 | 10.69 | 9.72 | 6.34 | 1.284 |
| 2 | 10.69 | 10.06 | 9.08 | 6.45 | 1.291 |
| 3 | 10.09 | 9.45 | 8.48 | 6.44 | 1.296 |
| 4 | 9.47 | 8.84 | 7.90 | 6.30 | 1.299 |
| 5 | 8.91 | 8.29 | 7.38 | 6.11 | 1.300 |
| 6 | 8.37 | 7.77 | 6.90 | 5.86 | 1.301 |
| 7 | 7.87 | 7.31 | 6.48 | 5.59 | 1.301 |
| 8 | 7.39 | 6.85 | 6.07 | 5.28 | 1.301 |
| 9 | 6.97 | 6.46 | 5.72 | 5.01 | 1.301 |
| 10 | 6.59 | 6.10 | 5.40 | 4.73 | 1.301 |
| 11 | 6.24 | 5.79 | 5.12 | 4.49 | 1.301 |
| 12 | 5.92 | 5.48 | 4.86 | 4.24 | 1.300 |
| 13 | 5.63 | 5.22 | 4.62 | 4.03 | 1.300 |
| 14 | 5.36 | 4.98 | 4.41 | 3.83 | 1.299 |
| 15 | 5.13 | 4.76 | 4.21 | 3.65 | 1.299 |

The frequencies at ss are given in the table below.

| Code | 0.20 V (GHz) | 0.325 V (GHz) | 0.45 V (GHz) | \|Kvco\| at 0.325 V (GHz/V) | Supply current at 0.325 V (mA) |
|---|---|---|---|---|---|
| 0 | 8.72 | 8.31 | 7.71 | 4.06 | 0.808 |
| 1 | 8.26 | 7.82 | 7.18 | 4.34 | 0.818 |
| 2 | 7.75 | 7.29 | 6.63 | 4.50 | 0.824 |
| 3 | 7.24 | 6.76 | 6.11 | 4.53 | 0.828 |
| 4 | 6.69 | 6.22 | 5.59 | 4.42 | 0.830 |
| 5 | 6.19 | 5.74 | 5.14 | 4.23 | 0.831 |
| 6 | 5.72 | 5.29 | 4.73 | 3.96 | 0.832 |
| 7 | 5.29 | 4.89 | 4.37 | 3.69 | 0.832 |
| 8 | 4.88 | 4.51 | 4.03 | 3.39 | 0.832 |
| 9 | 4.54 | 4.20 | 3.76 | 3.13 | 0.832 |
| 10 | 4.23 | 3.92 | 3.51 | 2.89 | 0.831 |
| 11 | 3.96 | 3.67 | 3.29 | 2.69 | 0.831 |
| 12 | 3.72 | 3.45 | 3.09 | 2.49 | 0.831 |
| 13 | 3.50 | 3.25 | 2.92 | 2.33 | 0.830 |
| 14 | 3.31 | 3.08 | 2.77 | 2.18 | 0.830 |
| 15 | 3.14 | 2.92 | 2.63 | 2.05 | 0.829 |

The frequencies at ff are given in the table below.

| Code | 0.20 V (GHz) | 0.325 V (GHz) | 0.45 V (GHz) | \|Kvco\| at 0.325 V (GHz/V) | Supply current at 0.325 V (mA) |
|---|---|---|---|---|---|
| 0 | 14.70 | 14.08 | 12.94 | 7.05 | 1.934 |
| 1 | 14.12 | 13.48 | 12.32 | 7.17 | 1.944 |
| 2 | 13.51 | 12.87 | 11.71 | 7.21 | 1.951 |
| 3 | 12.94 | 12.29 | 11.14 | 7.19 | 1.956 |
| 4 | 12.35 | 11.70 | 10.57 | 7.11 | 1.960 |
| 5 | 11.82 | 11.18 | 10.07 | 7.00 | 1.963 |
| 6 | 11.29 | 10.67 | 9.58 | 6.85 | 1.965 |
| 7 | 10.81 | 10.20 | 9.14 | 6.68 | 1.967 |
| 8 | 10.32 | 9.72 | 8.70 | 6.47 | 1.967 |
| 9 | 9.89 | 9.31 | 8.32 | 6.28 | 1.968 |
| 10 | 9.48 | 8.92 | 7.96 | 6.08 | 1.969 |
| 11 | 9.11 | 8.57 | 7.64 | 5.89 | 1.969 |
| 12 | 8.74 | 8.21 | 7.32 | 5.69 | 1.969 |
| 13 | 8.42 | 7.91 | 7.04 | 5.50 | 1.969 |
| 14 | 8.10 | 7.61 | 6.77 | 5.32 | 1.969 |
| 15 | 7.81 | 7.34 | 6.53 | 5.15 | 1.968 |

The bands that carry the 7.0 to 8.0 GHz channels (codes 5 to 8 at tt, 0 to 3
at ss and 12 to 15 at ff) have |Kvco| of 5.3 to 6.1 GHz/V at tt, 4.1 to 4.5
GHz/V at ss and 5.2 to 5.7 GHz/V at ff. The other bands reach 7.2 GHz/V at ff
and 2.0 GHz/V at ss, but no channel uses them at those corners.

## 4. Channel reach in the trim window

Every channel can be reached within the calibration's trim window of 0.25 to
0.40 V at every corner, as the table below shows (from the same parabolas).
The tightest case is 7.0 GHz at ff, which only code 15 reaches, at 0.383 V.

| Corner | Channel (GHz) | Codes within 0.25 to 0.40 V |
|---|---|---|
| tt | 7.00 | 7 at 0.376 V, 8 at 0.295 V |
| tt | 7.25 | 7 at 0.335 V |
| tt | 7.50 | 6 at 0.369 V, 7 at 0.288 V |
| tt | 7.75 | 6 at 0.329 V |
| tt | 8.00 | 5 at 0.370 V, 6 at 0.283 V |
| ss | 7.00 | 2 at 0.384 V, 3 at 0.268 V |
| ss | 7.25 | 2 at 0.333 V |
| ss | 7.50 | 1 at 0.392 V, 2 at 0.274 V |
| ss | 7.75 | 1 at 0.341 V |
| ss | 8.00 | 0 at 0.394 V, 1 at 0.280 V |
| ff | 7.00 | 15 at 0.383 V |
| ff | 7.25 | 14 at 0.385 V, 15 at 0.341 V |
| ff | 7.50 | 13 at 0.390 V, 14 at 0.344 V, 15 at 0.291 V |
| ff | 7.75 | 12 at 0.396 V, 13 at 0.352 V, 14 at 0.297 V |
| ff | 8.00 | 12 at 0.360 V, 13 at 0.307 V |

## 5. Control input and supply

The vctrl input capacitance was taken from the gate charge of a ramp of vctrl
from 0.20 to 0.45 V and back, over 4 ns each way, with the ring running at
code 8 and the bench loads. It is 4.1 fF at tt, 3.6 fF at ss and 5.0 fF at
ff, the same within 1% in both directions, and includes the 0.15 fF wire
load. The vco draws 1.30 mA (0.91 mW) at tt near 7.5 GHz (codes 6 and 7 at
0.325 V), 0.83 mA at ss and 1.97 mA at ff.
