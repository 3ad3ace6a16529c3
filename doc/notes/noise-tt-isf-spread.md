# Noise bench: kick sign spread at tt

In the CI run of commit ae101bf the noise bench ran at tt, ss and ff, because
the row jitter_low is judged at every corner. At ss and ff the ring's kicks
were linear (isf_sign_spread_pct 3.9 and 5.7) and the budget gave 1.86 and
1.52 ps, as before. At tt the spread between the two kick signs was 38.6%,
the ring term read 56.0 ps and the ring's phase noise at 1 MHz -49.5 dBc/Hz,
against 1.80 ps in the run of commit 13d4877.

## Cause

The bench, not the ring. The noise bench at tt, run again on that commit
(`signoff sim signoff/mazclk.toml noise --corner tt`), gave the same figures.
Its raw readings held one kick (the eighth on o2) at phase 0.9993, 0.09 ps
before a rising edge of o1, with an edge delay of -133.1 ps, one whole
period. `shift_at` read the edge lines before and after the kick each at its
own first edge after the kick; the kick advanced the edge to before the kick's
centre, so the line after it counted the next edge, one period on. The
periodic interpolation spread that point over the grid's two end phases
(-157700 s/C at phases 0.017 and 0.983), which was all of the spread and of
the ring term. Any kick that falls within its own delay of an edge does this;
the tt lock point happened to put one there.

## Fix

`shift_at` now reads the line after the kick at the edge nearest the line
before it, so a delay is always within half a period. On the same waveform
the tt spread is 4.8% (vring; o1 to o3 2.2 to 3.0%) and the peak sensitivity
875 s/C on the ring nodes, as at ss and ff. Two unit cases in
`tests/test_noise.py` put a kick 0.1 ps either side of an edge with the edge
moved 0.2 ps either way; both failed on the old reading.

The bench now fails when the largest sign spread is above 10%
(`--spread-limit` of `mazclk.noise isf`), so a kick that is not linear, or a
reading like this one, stops the run instead of passing as a figure; a unit
case gives it a ring that answers negative kicks at half the gain.
