# Loop bench: the output buffer's coupling capacitor at the start

After the output buffer's slicer was enlarged (12 fins, 12 fF of coupling,
qdiv-mismatch-budget.md), the loop bench stopped at ss in the CI run of
commit 90f5e8b: its first-edge deck read the ring in the loop at 7.49536 and
7.49959 GHz in its two windows, 5.6e-4 apart against the 5e-4 that the bench
allows.

## Cause

The lock decks start from an operating point with o1 held at 0 V, so the
coupling capacitor starts charged to the slicer's trip point, about 0.33 V,
while in running it holds the trip point less the mean of o1, about 0.08 V
at ss. The slicer node then recharges through R1 with a time constant of
0.58 ns at ss, and while it sits off its trip point the slicer's input
capacitance, which o1 sees through 12 fF, drifts with it. With the former
2 fF of coupling the same start cost the ring too little to show. A scratch
run of the ring and buffer at ss (band 2, 0.319 V) gave 8.0e-4 between the
two windows from the operating point and 4.3e-4 with the slicer node started
at its running level.

## Fix

The ring runs of calibration (blocks::ring_body) now also read the mean of
the slicer node less the mean of o1 over their last window, and the lock
decks of the loop bench start the slicer node at that value from the point
nearest the preset (`coupling_v`, printed). The first-edge decks at ss then
read 7.49748 and 7.49961 GHz, and 7.49866 and 7.50078 GHz after the preset's
correction, 2.8e-4 apart.

With the slicer node held alone, the first-edge deck's operating point failed
at tt (gmin and source stepping) in the CI run of commit bcca915, while ss
and ff passed. The inverters after the slicer now start at the levels that
the held node gives (x1 high, x2 low, x3 high). Run by hand on that run's
decks, the first-edge deck then found its operating point at tt, ss and ff,
and its windows agreed within 1.2e-4, 2.8e-4 and 2.2e-4.

