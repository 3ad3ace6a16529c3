# Divider bench run time

The first divider deck stepped at 1 ps and ran 26 ns for one channel code, which took 134 s at tt. Nine such runs would have taken far longer than a block bench may. The step is now one fiftieth of the input period, each channel code runs 3.3 divided periods from zero and counts the two periods after the first fdiv edge, and the frequency search counts one period and stops at the first wrong count. The whole deck then takes 3 to 5 minutes a corner (3.1 min at ss, 4.6 min at tt, 4.7 min at ff).
