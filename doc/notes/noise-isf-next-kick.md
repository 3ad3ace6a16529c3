# Noise bench: the line after a kick and the next kick's edge

With the band drivers in the vco and the ring readings of 54 kicks, the
noise bench stopped at ss in its low reading (band 3, channel 2, 0.189 V):
the kicks of o1 differed by 11.7% between their signs, above the reading's
10% limit for a linear kick.

## Cause

The reading, not the ring. One pair (phase 0.928) read -276.6 and -434.4 s/C,
while the ring's edges moved by -0.69 and +0.68 ps for the two kicks, as a
linear ring does. The line through the edges after a kick ended at the next
kick's centre. The next kick fell 0.07 ps after an o1 edge, so its 2 ps
current had already begun and moved that edge by about 0.5 ps, and the line
after the first kick took the moved edge. The line before a kick already
ended where the kick's current starts (noise-isf-sign-pairs.md); the line
after did not.

## Fix

The line after a kick ends where the next kick's current starts, half the
kick width before its centre and a hundredth of a period earlier
(`sensitivity` in model/mazclk/noise.py). On the same waveform the pair reads
-276.6 and -273.1 s/C, and the other pairs are unchanged. A unit case in
tests/test_noise.py moves the edge just before the next kick's centre by
0.5 ps and fails with the old line.
