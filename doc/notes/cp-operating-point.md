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

With the two decoupled taps on the ladder, seed 27 found no operating point in
the DN sweep, after the `alter` of the switch sources: gmin and source stepping
failed on the enable inverter of cpbias (node `xbias.enb`). The seed's offsets
were unchanged, since the taps add no transistor. The pump deck now also
guesses the enable inverter's output, the ladder's top and both taps, and all
30 seeds converge again (cp_mismatch at tt with `signoff sim`: 0.129 to
1.557%).
