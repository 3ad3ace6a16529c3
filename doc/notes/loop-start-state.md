# Start state of the transistor loop

The detector and the TSPC dividers have no DC operating point that ngspice
can find (gmin and source stepping both fail), so every run of the loop bench
starts from uic. The filter nodes (cpout, c1 and vctrl) are set to the preset
vctrl and the ring is started with o1 low and o2 high.

From all-zero nodes the output stage of the counters drives fdiv high within
39 ps of the start. That rising edge set DN, which stayed on until the first
reference edge and pushed vctrl to the supply (tt, with the stand-in pump and
oscillator). fdiv is now started high, so the first rising edge of fdiv is a
divided edge (2.70 ns after the start at tt).

The first-edge run is the lock deck itself with the reference held low. No
event before the first feedback edge depends on the reference, so that edge
falls at the same time in the lock run, and the reference source is delayed
to lead it by 40 ps at the detector input, less the delay of the two kit
inverters of the reference buffer (12.1 ps at tt).
