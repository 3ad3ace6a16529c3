# vco: band overlap at the slow corner

A ring of 96-fin slvt inverters at l = 60 nm, with Cu = 5.2 fF on band
switches of 11 fins a unit, gave an overlap of only 0.315 at ss (code 0
against code 1) in a scratch sweep, against 0.52 at tt. The relative band
step at ss was 1.27 times that at tt, because the band capacitors follow
cscale (1.2) while the devices' own capacitance falls slightly at 105 C and
0.665 V, and the fine range at ss was only 14% on the top band.

Smaller band switches fix this. Their on resistance forms a time constant
with the unit capacitor that is a fair part of a stage delay, so the
capacitor is only partly effective. At ss the switch resistance rises and
the effective step shrinks, and at ff it falls and the step grows, which is
the direction that the corners need. The same scratch sweep with only the
switch changed gave the figures in the table below.

| Switch fins a unit | ss overlap | ss, code 0 at 0.20 V (GHz) | ff, code 15 at 0.45 V (GHz) |
|---|---|---|---|
| 11 | 0.315 | 8.58 | 6.74 |
| 6 | 0.393 | 9.59 | 6.90 |
| 4 | 0.621 | 10.10 | 7.14 |

The final ring keeps the ratio of 4 fins to 5.2 fF on 96 ring fins, scaled to
6 fins and 7.8 fF on 144 ring fins, and its longer channel moves the range
down so that band_low is met at ff. An earlier plan of the same family
(Cu = 4.8 fF on 10 fins a unit) had missed band_low at ff with 7.61 GHz.
