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
| Plate bias, each capacitor | pmos_slvt | 20 nm | 1 | holds the off plate at vring with a light load |
| Dummy on o3 | rvt | 20 nm | 2/2 | equal loads on the three nodes |

Each bottom plate also has a pmos_slvt of 1 fin to vring, gated by its band
bit, which holds the plate near vring while the switch is off
(vco-off-plate-bias.md). The ring is lightly starved (vring about 0.55 V at
tt) and runs from vdd without a fixed load capacitor. The channel length is above the twice-minimum
guideline because the slvt ring at 40 nm ran at 17 to 19 GHz on the top band, far above
the band plan.

## 2. Bench figures

The vco bench (`signoff sim signoff/mazclk.toml vco`) reads every band at
0.20, 0.325 and 0.45 V after its off plates have settled, in two windows that
must agree within 0.02% (vco-off-plate-bias.md). It gives the figures in the
table below, all on the schematic.

| Corner | band_high_ghz | band_low_ghz | overlap_min | fine_min_pct |
|---|---|---|---|---|
| tt | 12.25 | 4.21 | 0.602 | 13.8 |
| ss | 9.00 | 2.63 | 0.520 | 12.6 |
| ff | 15.12 | 6.53 | 0.647 | 12.8 |

The closest margins are band_low at ff (7% below 7.0 GHz) and band_high at ss
(12% above 8.0 GHz). The plate bias raised the bands with plates off by up to
3% (code 0) and left code 15, whose switches are all on, unchanged, so no
size of the band plan was changed. Against tt the top band moves by -27% and
+23% and the bottom band by -38% and +55%, which section 3 of
vco-corner-spread.md allowed for.

## 3. Bands

|Kvco| is the slope at 0.325 V of the parabola through the three points, and
the gain is negative (higher vctrl, lower frequency). The supply current is
that of the vco cell alone.

The frequencies at tt are given in the table below.

| Code | 0.20 V (GHz) | 0.325 V (GHz) | 0.45 V (GHz) | \|Kvco\| at 0.325 V (GHz/V) | Supply current at 0.325 V (mA) |
|---|---|---|---|---|---|
| 0 | 12.25 | 11.63 | 10.65 | 6.42 | 1.292 |
| 1 | 11.61 | 10.97 | 9.96 | 6.60 | 1.297 |
| 2 | 10.97 | 10.31 | 9.29 | 6.71 | 1.302 |
| 3 | 10.31 | 9.65 | 8.65 | 6.64 | 1.303 |
| 4 | 9.71 | 9.05 | 8.07 | 6.57 | 1.306 |
| 5 | 9.09 | 8.45 | 7.52 | 6.31 | 1.305 |
| 6 | 8.51 | 7.89 | 7.00 | 6.04 | 1.305 |
| 7 | 7.97 | 7.39 | 6.55 | 5.69 | 1.304 |
| 8 | 7.55 | 6.99 | 6.17 | 5.51 | 1.306 |
| 9 | 7.10 | 6.57 | 5.81 | 5.16 | 1.305 |
| 10 | 6.67 | 6.17 | 5.46 | 4.87 | 1.304 |
| 11 | 6.30 | 5.84 | 5.16 | 4.56 | 1.303 |
| 12 | 5.97 | 5.52 | 4.88 | 4.35 | 1.303 |
| 13 | 5.67 | 5.25 | 4.65 | 4.09 | 1.302 |
| 14 | 5.37 | 4.98 | 4.40 | 3.87 | 1.301 |
| 15 | 5.13 | 4.76 | 4.21 | 3.65 | 1.299 |

The frequencies at ss are given in the table below.

| Code | 0.20 V (GHz) | 0.325 V (GHz) | 0.45 V (GHz) | \|Kvco\| at 0.325 V (GHz/V) | Supply current at 0.325 V (mA) |
|---|---|---|---|---|---|
| 0 | 9.00 | 8.56 | 7.92 | 4.30 | 0.822 |
| 1 | 8.50 | 8.03 | 7.36 | 4.53 | 0.827 |
| 2 | 7.97 | 7.48 | 6.80 | 4.70 | 0.832 |
| 3 | 7.41 | 6.91 | 6.24 | 4.69 | 0.833 |
| 4 | 6.89 | 6.40 | 5.74 | 4.64 | 0.835 |
| 5 | 6.34 | 5.87 | 5.24 | 4.39 | 0.834 |
| 6 | 5.83 | 5.39 | 4.80 | 4.11 | 0.834 |
| 7 | 5.36 | 4.95 | 4.42 | 3.78 | 0.834 |
| 8 | 5.01 | 4.63 | 4.12 | 3.57 | 0.834 |
| 9 | 4.64 | 4.28 | 3.82 | 3.26 | 0.834 |
| 10 | 4.30 | 3.97 | 3.55 | 2.99 | 0.833 |
| 11 | 4.01 | 3.71 | 3.32 | 2.74 | 0.832 |
| 12 | 3.76 | 3.48 | 3.12 | 2.56 | 0.833 |
| 13 | 3.53 | 3.28 | 2.94 | 2.36 | 0.832 |
| 14 | 3.32 | 3.08 | 2.77 | 2.20 | 0.831 |
| 15 | 3.14 | 2.92 | 2.63 | 2.05 | 0.829 |

The frequencies at ff are given in the table below.

| Code | 0.20 V (GHz) | 0.325 V (GHz) | 0.45 V (GHz) | \|Kvco\| at 0.325 V (GHz/V) | Supply current at 0.325 V (mA) |
|---|---|---|---|---|---|
| 0 | 15.12 | 14.46 | 13.27 | 7.39 | 1.959 |
| 1 | 14.46 | 13.80 | 12.60 | 7.44 | 1.962 |
| 2 | 13.82 | 13.14 | 11.95 | 7.48 | 1.967 |
| 3 | 13.18 | 12.52 | 11.34 | 7.40 | 1.967 |
| 4 | 12.61 | 11.93 | 10.76 | 7.37 | 1.974 |
| 5 | 12.02 | 11.36 | 10.22 | 7.19 | 1.973 |
| 6 | 11.45 | 10.81 | 9.69 | 7.02 | 1.974 |
| 7 | 10.93 | 10.30 | 9.23 | 6.79 | 1.972 |
| 8 | 10.50 | 9.88 | 8.83 | 6.70 | 1.978 |
| 9 | 10.04 | 9.44 | 8.43 | 6.45 | 1.976 |
| 10 | 9.58 | 9.01 | 8.03 | 6.23 | 1.976 |
| 11 | 9.19 | 8.63 | 7.69 | 5.97 | 1.973 |
| 12 | 8.80 | 8.26 | 7.35 | 5.81 | 1.975 |
| 13 | 8.46 | 7.94 | 7.07 | 5.57 | 1.972 |
| 14 | 8.11 | 7.61 | 6.77 | 5.37 | 1.971 |
| 15 | 7.82 | 7.34 | 6.53 | 5.15 | 1.968 |

The bands that carry the 7.0 to 8.0 GHz channels (codes 5 to 8 at tt, 1 to 3
at ss and 12 to 15 at ff) have |Kvco| of 5.5 to 6.3 GHz/V at tt, 4.5 to 4.7
GHz/V at ss and 5.1 to 5.8 GHz/V at ff. The other bands reach 7.5 GHz/V at ff
and 2.0 GHz/V at ss, but no channel uses them at those corners.

## 4. Channel reach in the trim window

Every channel can be reached within the calibration's trim window of 0.25 to
0.40 V at every corner, as the table below shows (from the same parabolas).
The tightest cases are 7.0 GHz at ff, which only code 15 reaches (0.383 V),
and 7.0 and 7.25 GHz at ss, which only codes 3 and 2 reach.

| Corner | Channel (GHz) | Codes within 0.25 to 0.40 V |
|---|---|---|
| tt | 7.00 | 7 at 0.388 V, 8 at 0.323 V |
| tt | 7.25 | 7 at 0.349 V, 8 at 0.273 V |
| tt | 7.50 | 6 at 0.385 V, 7 at 0.305 V |
| tt | 7.75 | 6 at 0.348 V, 7 at 0.255 V |
| tt | 8.00 | 5 at 0.390 V, 6 at 0.307 V |
| ss | 7.00 | 3 at 0.306 V |
| ss | 7.25 | 2 at 0.372 V |
| ss | 7.50 | 2 at 0.321 V |
| ss | 7.75 | 1 at 0.382 V, 2 at 0.263 V |
| ss | 8.00 | 1 at 0.331 V |
| ff | 7.00 | 15 at 0.383 V |
| ff | 7.25 | 14 at 0.385 V, 15 at 0.341 V |
| ff | 7.50 | 13 at 0.395 V, 14 at 0.344 V, 15 at 0.291 V |
| ff | 7.75 | 13 at 0.358 V, 14 at 0.297 V |
| ff | 8.00 | 12 at 0.367 V, 13 at 0.315 V |

## 5. Control input and supply

The vctrl input capacitance was taken from the gate charge of a ramp of vctrl
from 0.20 to 0.45 V and back, over 4 ns each way, with the ring running at
code 8 and the bench loads. It is 4.1 fF at tt, 3.6 fF at ss and 5.0 fF at
ff, the same within 1% in both directions, and includes the 0.15 fF wire
load. It was measured before the plate bias was added, which hangs on vring
and not on vctrl. The vco draws 1.30 mA (0.91 mW) at tt near 7.5 GHz (codes
6 and 7 at 0.325 V), 0.83 mA at ss and 1.97 mA at ff, within 0.5% of its
current before the bias.
