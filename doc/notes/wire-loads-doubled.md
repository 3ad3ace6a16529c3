# Doubled wire loads on the detector and the pump

Nothing analog is drawn on ASAP7, so the layout step of this IP is a doubling
of the estimated wire load on every local net of pfd and cp, from 0.15 fF to
0.30 fF (`cwire=0.30f` on both instances in spice/mazclk.sp and in every bench
that instantiates them: cp.sp, cp_pulse.sp, pfd.sp, divider.sp and the pump
and detector decks of bench/blocks.tcl). That state is the signed-off one for
every row.

Before is the CI run of commit d61ee24 (fresh clone, `bash .ci/run`, cwire
0.15 fF) for the loop and the DC pump benches, and
`signoff sim bench/design.toml cp_pulse --corner tt,ss,ff` on d61ee24 for the
pulse bench. After is commit e615b01 with
`signoff sim signoff/mazclk.toml loop --corner tt,ss,ff`, the same for cp and
cp_mismatch, and the pulse bench as above. Every figure is schematic.

| Figure (limit) | Corner | Before | After | Margin after |
|---|---|---|---|---|
| Static phase error, loop (≤ 5 ps) | tt | 2.41 | 1.96 | 3.04 ps |
| | ss | 1.61 | 0.68 | 4.32 ps |
| | ff | 2.34 | 1.87 | 3.13 ps |
| Pump mismatch, DC bench (≤ 2%) | tt | 0.22 | 0.22 | 1.78 pt |
| | ss | 0.93 | 0.93 | 1.07 pt |
| | ff | 0.21 | 0.21 | 1.79 pt |
| Pump mismatch, 30 seeds at tt (≤ 4%) | tt | 3.31 | 3.31 | 0.69 pt |
| Pump charge per cycle as phase, pulse bench (ps, against the 5 ps of static phase error) | tt | -0.64 | -0.34 | 4.66 ps |
| | ss | 1.37 | 2.14 | 2.86 ps |
| | ff | -1.53 | -1.41 | 3.59 ps |
| Reference spur, loop (≤ -35 dBc) | tt | -70.3 | -70.7 | 35.7 dB |
| | ss | -71.1 | -71.5 | 36.5 dB |
| | ff | -63.3 | -63.6 | 28.6 dB |
| Lock error, loop (≤ 10 ps) | tt | 3.24 | 2.67 | 7.33 ps |
| | ss | 2.54 | 1.55 | 8.45 ps |
| | ff | 4.09 | 3.51 | 6.49 ps |

The DC mismatch cannot move, since it is measured with the switches held and
the wire capacitance carries no current at DC. The pulse bench reads the net
pump charge of each reference cycle with both detector inputs aligned, as an
equivalent phase at the code-8 pump current. It moved by 0.1 to 0.8 ps, toward
zero at tt and ff and away from it at ss. The added load changes the UP and DN
edges of the detector, and with them the net charge of the reset pulse; the
share of each edge was not traced. The loop's static phase error fell at every
corner. Lock holds at
every corner with the same band, trim and preset as before.

Model agreement, which was already missed at tt and ff, reads 21.8, 16.0 and
34.0% after (25.8, 14.9 and 31.2% before), and stays on the pending list.
