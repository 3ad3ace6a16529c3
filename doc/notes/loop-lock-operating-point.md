# Loop bench: operating point of the lock deck

After the pump's replica regulator was halved (N63, 96 to 48 fins), the CI
run of commit e8677c6 stopped the loop bench at tt: the lock deck's operating
point failed dynamic and true gmin stepping and source stepping, the initial
transient solution was NaN on every node, and ngspice aborted with "Timestep
too small; initial timepoint". The first-edge decks of the same run, which
hold the same circuit with a probe buffer added, converged, and ss and ff ran
to the end. Whether gmin and source stepping converge on this circuit depends
on the order of its matrix, which the probe's few elements change.

Fix: the corrected first-edge deck records its own transient operating point
(a transient of 0.02 ps and `wrnodev`, since `op` alone ignores the .ic lines
and solves another circuit), and the lock deck gives every node of it as a
.nodeset. At tt source stepping then completed, and the loop ran to the end
with the figures of before to 0.01 ps
(`signoff sim signoff/mazclk.toml loop --corner tt`: lock 2.68 ps, static
phase error 1.97 ps, spur -70.7 dBc, 1142 s of CPU). The record adds about
10 s of CPU a corner.
