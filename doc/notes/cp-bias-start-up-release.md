# cpbias: start-up not released at ff with high passives

The pm bench at ff_passive_high (ff, 0.735 V, 0 °C, passives +20%) gave a
least margin of 54.1°, with every channel at trim code 0 and a loop gain 28%
above the typical corner's. The pump's DC current per unit, scaled by rscale
and divided by vdd, was 2.1 at tt, ss, ff and the other three crossings, and
2.5 at this crossing alone. An operating point of cpbias alone at the seven
corners (scratch decks in build/work/bias, with the cp bench's cells) showed
the cause. At ff_passive_high the start-up inverter stayed half on (sense
0.35 V, kick 0.32 V), and N17 pulled on the mirror gate, so vsense sat 49 mV
above vcal_mid and Iref read 12.2 µA instead of 10.5 µA. At every other corner
vsense sat within 7.5 mV below vcal_mid with kick below 1 mV.

The sense device N13 (four fins, a quarter of Iref) must source more than the
long pull-down N14 sinks. The table below gives both currents at 0.35 V on
the sense node. At ff and 0 °C the pull-down is strongest, and with the
passives at +20% Iref is lowest, so the quarter of Iref fell below it.

| Process, temperature | N14 at 0.35 V (µA) | Iref/4 at that corner's lowest Iref (µA) |
|---|---|---|
| tt, 25 °C | 1.92 | 3.0 |
| ff, 0 °C | 3.02 | 2.6 (ff_passive_high) |
| ff, 105 °C | 2.00 | 3.5 (ff_hot_low) |
| ss, 0 °C | 1.31 | 2.35 (ss_cold) |
| ss, 105 °C | 1.14 | 2.3 (ss) |

N13 now has eight fins, so it carries half of Iref, 1.7 times the pull-down
at ff_passive_high. The operating point then gives Iref 10.48 µA there and the
same Iref as before, within 0.01%, at the other six corners, with kick below
1 mV at all seven. In a power-up transient of cpbias alone (supply ramp of
1 ns, enable at 2 ns), vsense settles within 5 mV of vcal_mid in 17 ns at tt,
29 ns at ss_cold, 7 ns at ff and 5 ns at ff_passive_high, against 5, 16, 4
and 5 ns before. The start-up now releases at a lower current and the error
amplifier finishes the approach. The sequencer's 32 reference cycles of bias
settling (128 ns) still cover it four times.

After the change `signoff sim bench/crossings.toml cp --corner ...` gives
43.3 µA up at 0.325 V and code 21 at ff_passive_high (50.1 µA before) with
the mismatch unchanged (0.20%), and `signoff sim bench/crossings.toml pm
--corner ss_cold,ff_passive_high` gives a least margin of 57.3° at
ff_passive_high (channel 2, band 10, 24.5 µA in the loop against 28.5 µA).
The same run at ss_cold includes the lower trim base of
`trim-base-cold.md`.
