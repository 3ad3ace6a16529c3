# Static phase error from the fdiv edge

Once the ring's offset at the preset was removed (vco-off-plate-bias.md and
the preset correction of the loop bench), the transistor loop no longer
carried a frequency step, but its phase error settled to a steady negative
value: fdiv crossed mid-rail 4.7 ps (tt), 5.7 ps (ss) and 3.5 ps (ff) before
the reference at the detector's pins, so static_phase_error was missed at ss
(loop bench, `signoff sim signoff/mazclk.toml loop --corner tt,ss,ff`,
schematic). The detector and pump alone, driven on both inputs by kit
inverters, gave a charge offset worth only 1 ps at tt.

The cause was the edge of fdiv. The counters drove it from the TSPC node q1b
through one inverter of 3 fins, so its 20 to 80% rise took 10 to 12 ps,
against 2 to 5 ps for the buffered reference. The detector's flip-flops
switch above mid-rail on a slow clock edge, so the loop settled with fdiv
early by the difference.

The fix is a tapered buffer in the counters cell: q1b drives an inverter of 2
fins (a light load on the dynamic node), then 4 fins, then the output
inverter of 8 fins, three inversions as before. It adds about 15 ps to the
divider's delay, which the loop absorbs. The same bench then gave static phase
errors of 2.40, 2.28 and 1.88 ps and lock errors of 3.2 to 3.4 ps at tt, ss
and ff (schematic). The rest is the tail of the step response, whose zero
decays with R1·C1, and the pump's own offset.
