# cp: starved replica latch

At ss the DC sweep of the pump bench started in a state where vbp sat near
VDD, the replica carried no current and the regulated replica switch was off.
The source amplifier then saw vb above va and held vbp high, so the state held
itself. The sweep read Idn = 0.5 uA at out = 0.20 V and a mismatch of 194%
(`signoff sim signoff/mazclk.toml cp --corner ss`).

Two weak NMOS devices now break the latch. A 0.2 uA pull-down on vbp turns the
source arrays on when the source amplifier is starved, and an 85 nA bleed on
vb pulls a starved replica below va. The bleed adds about 0.2% to the replica
source current, which the mismatch figures include. With the low-Vt amplifier
loads the sweep holds at every corner.
