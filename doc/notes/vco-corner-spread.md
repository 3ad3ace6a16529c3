# vco: corner spread of the ring

## 1. First-cut ring

Before the bands were sized, a first-cut ring was run at tt, ss and ff in a
scratch deck with the real loads (the outbuf input stage, the prescaler input
stage and the dummy). It had rvt inverters of 96 fins at l = 40 nm, rvt
headers of 60 fins (fixed) and 150 fins (vctrl), and band capacitors of
Cu = 2 fF on switches of 8 fins a unit. The frequencies in GHz are given in
the table below.

| Corner | code 0, 0.20 V | code 0, 0.45 V | code 8, 0.20 V | code 8, 0.45 V | code 15, 0.20 V | code 15, 0.45 V |
|---|---|---|---|---|---|---|
| tt | 13.14 | 11.05 | 9.95 | 8.28 | 8.16 | 6.76 |
| ss | 9.00 | 7.66 | 6.32 | 5.33 | 4.98 | 4.18 |
| ff | 18.08 | 15.21 | 14.83 | 12.35 | 12.76 | 10.57 |

Where the device capacitance dominates (code 0) the ring moves by -31% and
+38% from tt. Where the band capacitors dominate (code 15) it moves by -38%
and +56%, because those capacitors follow cscale while the devices' own
capacitance does not. Both figures are well outside the ±30% that the plan
assumed.

## 2. Threshold flavour

The same ring was run with lvt and slvt devices in the ring and the headers.
The ratios to tt are given in the table below.

| Flavour | code 0 at 0.20 V, ss | code 0 at 0.20 V, ff | code 15 at 0.45 V, ss | code 15 at 0.45 V, ff |
|---|---|---|---|---|
| rvt | 0.685 | 1.376 | 0.619 | 1.563 |
| lvt | 0.705 | 1.324 | 0.644 | 1.515 |
| slvt | 0.720 | 1.287 | 0.657 | 1.476 |

The slvt ring spreads least, so the ring and headers are slvt. The slvt ring
at l = 40 nm reached 17 to 19 GHz at code 0 with the band plan's step, far
above the 12 GHz top. The ring devices are therefore drawn at l = 72 nm,
which brings the top band down without a fixed load and further lowers
flicker noise.

## 3. Consequence for the band plan

With a spread of 0.72 at the top of the range and 1.55 at the bottom, the tt
span must reach from about 4.3 GHz (code 15 at 0.45 V) to about 12 GHz
(code 0 at 0.20 V), a ratio near 2.8 rather than the planned 2.3. The fine
range was raised to 13.5% at tt on the top band (up to 19% on the lower
bands), which keeps |Kvco| at 0.325 V between 4.1 and 6.1 GHz/V on the bands
that carry the 7.0 to 8.0 GHz channels. The spread of the final ring is in
vco-band-plan.md.
