# Noise bench: kick sign spread at tt

In the CI run of commit ae101bf the noise bench ran at tt, ss and ff, because
the row jitter_low is judged at every corner. At ss and ff the ring's kicks
were linear (isf_sign_spread_pct 3.9 and 5.7) and the budget gave 1.86 and
1.52 ps, as before. At tt the spread between the two kick signs was 38.6%,
the ring term read 56.0 ps and the ring's phase noise at 1 MHz -49.5 dBc/Hz,
against 1.80 ps in the run of commit 13d4877. The row jitter is judged at ss
only, so no row read the tt figure, and jitter_low waits in
`signoff/pending` for the worst-point reading.

The cause is not traced. Since 13d4877 the output buffer was enlarged and the
ring moved to its own supply pin, which the bench ties to vdd, and neither
was run through the noise bench at tt before this run. The bench prints the
spread but does not fail on it, so a reading with kicks that are not linear
passes as a figure. The noise bench must fail above a stated spread before
jitter_low is judged, and the tt reading must be traced to a linear kick.
