# Noise bench: kick pairs and the line before a kick

The noise bench's ring readings at the two extreme lock points (for
jitter_low) were first run at tt on the scaled core with 30 kicks a node,
alternating in sign as they stepped through the cycle. The reading at the
lowest lock vctrl (band 7, channel 4, 0.2004 V) stopped at the bench's
linearity check: a sign spread of 17.8% against the limit of 10%.

## Cause

Two, both in the reading, not in the ring.

1. The spread compared the curve of the positive kicks with that of the
   negative ones, each interpolated between kicks 1/15 of a period apart. A
   node's sensitivity peaks sharply at its own transition (o1 went from -208
   to -347 s/C within 0.04 of a period at the low point); the kick that fell
   on the peak belonged to one sign only, so the two curves differed there
   while the ring was linear.
2. The line through the reference edges before a kick took every edge before
   the kick's centre. A kick is a 2 ps triangle; one centred within 1 ps after
   an o1 edge had already begun before it and moved it, so the line before
   the kick bent with the kick's sign. Pairs of kicks of opposite sign at one
   phase showed it: at the channel-2 point, o1 read -39.5 and -170.7 s/C for
   the two kicks 0.3 and 1.1 ps after its edge, and o2's kicks there differed
   by 11 to 16%.

## Fix

- Kicks come in pairs of opposite sign, six periods of the ring's target
  apart, so both meet the cycle at one phase; the pairs step 1/30 of a period
  (60 kicks a node). The spread is the rms difference within the pairs, less
  the slope of the pairs' mean times the small phase step between the two
  kicks of a pair (the ring's own period and the first kick's shift), over
  the node's peak (`sign_pairs` in model/mazclk/noise.py). A pair whose kicks
  are not of opposite sign, or fall more than half the pairs' spacing apart,
  stops the reading.
- The line before a kick ends where its current starts, half the kick width
  before its centre and a hundredth of a period earlier
  (`sensitivity`, with the new required argument `--kick-width`). Kicks are
  now six periods apart instead of five, so that line still has three edges.

On the same run's waveform at the highest lock vctrl the pairs' spreads are
0.9 to 1.0% on o1, o2, o3 and vring, and the peaks of o1, o2 and o3 agree
within 1% (253 to 255 s/C), where o1's peak had read 265 against 222 at the
channel-2 point. Unit cases in tests/test_noise.py cover a steep peak read
alike by both signs, a phase step within the pairs, pairs that pass the first
ones around the cycle, a pair without its partner's phase or sign, unpaired
alternating kicks through `isf`, and an edge moved by a kick that began before
it; the last read 334 instead of 1000 s/C with the old line.

The ISF deck now takes about 350 s of CPU a reading at tt, against 135 s with
30 kicks five periods apart.
