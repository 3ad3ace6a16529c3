# cp: error amplifier output swing

The first error amplifiers were complementary input stages whose two
five-transistor halves shared one output. At the bottom of the control range
only the PMOS half conducts, and its output cannot rise above its own tail
node, so the sink amplifier sat 35 to 45 mV off balance at out = 0.20 V and the
pump bench read 2.5% at tt and 3.0% at ss (`signoff sim signoff/mazclk.toml cp
--corner ss`).

Each amplifier now uses the input pair that suits its common mode and drives
a gate that sits on its natural output level. The source amplifier has an NMOS
pair (va never falls below about 0.3 V because the source switch saturates at
low out) and drives vbp. The sink amplifier has a PMOS pair (vc stays below
VDD less the sink switch's Vgs) and drives the gate of the regulated PMOS
switch in the replica. Low-Vt mirror loads keep both pairs out of triode. The
pump bench then read 0.21% at tt, 0.29% at ss and 0.21% at ff.

The same limit stopped the first cpbias. Its PMOS pair could not lift the
follower gate to 0.25 V plus a Vgs, so Iref settled at 7.7 uA instead of
12 uA. The voltage-to-current stage now compares vcal_mid with an NMOS pair
and drives a PMOS device into Rb, and Iref reads 12.0 uA at tt.
