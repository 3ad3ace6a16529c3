# cp: operating point of the mismatch seeds

Seeds 7 and 23 of the mismatch run stopped at the first point of the DC sweep
with "Timestep too small" after gmin and source stepping had failed. The pump
deck then printed an empty mismatch, which the mismatch script reports as a
failed seed.

The pump deck now gives node guesses for iref and the cpbias amplifier output
and adds a 1 TOhm shunt on every node (`.option rshunt=1e12`), which changes
no current by more than a picoampere. All 30 seeds converge.

The DN half of the deck first set the switch sources with `alter vupb
dc={vdd}`, which ngspice rejects inside .control ("no such vector vdd"). The
supply is now read from v(vdd) after the first sweep.
