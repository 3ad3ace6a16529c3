# Start state of the transistor loop

The detector and the TSPC dividers have no DC operating point that ngspice
can find (gmin and source stepping both fail), so every run of the loop bench
starts from uic. The filter nodes (cpout, c1 and vctrl) are set to the preset
vctrl, and the ring is started with o1 low and o2 high.

From all-zero nodes, fdiv, the prescaler output and the counters' internal
clock each rise at once. The counters took that rise of their clock as an
edge, and from the all-zero state, which is the state just before reload,
fdiv rose within 63 ps of the start (tt, all blocks on transistors). With the
stand-in pump and oscillator such an edge set DN, which stayed on until the
first reference edge and pushed vctrl to the supply. These three nodes now
start high, so the first rising edge of fdiv is a divided edge (2.66 ns after
the start at tt).

Note also that `.ic v(xdut.vctrl)` named no node, because vctrl is a port of
the top cell, and ngspice only warned. The filter output then started at 0 V.
The bench now treats that warning as an error.

The first-edge run is the lock deck itself with the reference held low. No
event before the first feedback edge depends on the reference, so that edge
falls at the same time in the lock run, and the reference source is delayed
to lead it by 40 ps at the detector input, less the delay of the two kit
inverters of the reference buffer (12.1 ps at tt) and half the 20 ps edge of
the source.
