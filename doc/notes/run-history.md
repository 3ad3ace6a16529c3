# Run history

The runs that set or moved the IP's published figures are recorded here in
commit order, each under the commit whose sources it ran. Every figure names
its run and is schematic, model or extracted as in the README's results
table. The figures of the latest CI run are in that table and in the
datasheet, and the wall and CPU time of each CI run are in ci-time.md.

## 1. Wire loads doubled (commit e615b01)

Nothing analog is drawn on ASAP7, so the layout step of this IP doubles the
estimated wire load on every local net of the detector and the pump, from
0.15 fF to 0.30 fF a net (commit e615b01). Every figure of the runs below is
from that state. The figures before it are those of the CI run of commit
d61ee24, and the margins before and after are in the datasheet (section 8)
and in wire-loads-doubled.md.

## 2. Crossings of the ranges (commits e8677c6 to be71c71)

The shortest bench of each block was run at four crossings of the ranges
(datasheet section 9, range-crossings.md). Four cases bit and were mended,
and each is now a row of `signoff/crossings.toml`, run in CI. They are given
in the table below.

| Case | Mend | Commit | Note |
|---|---|---|---|
| pump mismatch at ss with low passives | replica regulator halved | e8677c6 | range-crossings.md |
| bias start-up half on at ff with high passives (margin 54.1° before, 57.3° after) | larger sense device | 2b27313 | cp-bias-start-up-release.md |
| trim code below 0 at ss and 0 °C | the pump's trim base lowered to 12 units | 2b27313 | trim-base-cold.md |
| duty cycle at both | output buffer AC-coupled into a self-biased first stage | be71c71 | outbuf-duty-crossings.md |

## 3. CI run of commit 13d4877: the behavioural filter's R1

Until commit 82e6e55 the behavioural filter ran with the tt value of R1 at
every corner, because ngspice drops the first parameter of an OSDI model
card written as `type(name=value ...)`, and the behavioural loop missed
model agreement at ss and ff (21.3 and 14.0%). The cards are now written one
parameter a line (osdi-model-card.md), and the six attempts on model
agreement are in loop-model-agreement.md. In the CI run of commit 13d4877,
the first after the mend, model agreement was met at every corner: the
pulse-by-pulse linear loop on the measured charge curve differed from the
transistors by 7.6, 8.6 and 4.4% at tt, ss and ff, and the behavioural loop
by 6.9, 10.2 and 5.0%. The mend also moved the model bench's relock at ss
from 601 to 741 ns and at ff from 389 to 293 ns.

On that unscaled core the jitter was 1.80, 1.85 and 1.52 ps rms at tt, ss
and ff (model, the ss figure from the CI run and tt and ff from `signoff sim
signoff/mazclk.toml noise --corner tt,ff` on the same commit), and the ring
pushed 17 to 18 MHz per mV of supply at the lock point. The jitter figure
holds no supply term. The supply figures of that loop are in noise-budget.md
(section 2), and those of the scaled core in the datasheet (section 7).

## 4. CI runs of commits 90f5e8b and 451bc2f: the quarter-rate output

Commit 90f5e8b added qclk and qdiv, the OUTPUT register, the qdiv benches
and the qen step in the loop bench. In its CI run the loop bench stopped at
ss on the output buffer's coupling capacitor (loop-coupling-start.md), and
the crossings' pm bench stopped on a singular-matrix warning in its pump deck
(pm-pump-op-cells.md). The start of the loop bench was mended in commits
1d08f84 and 451bc2f.

`bash .ci/run` on a fresh clone of commit 451bc2f exited with 2. mazclk
ended `SIGNOFF OPEN` (23 of 31 spec items, the open ones all in
`signoff/pending`) and caught all five planted faults:
bandsearch_farther_neighbour by the logic bench with 37 failures,
filter_c1_decade by phase_margin at 9.9 to 19.8 degrees,
replica_resistor_value by cp_mismatch at 7.3 to 8.2%, ctrl_route_single_pass
by flow_violations with 26 violations and qdiv_buffer_half_drive by
quarter_phase_error at 3.8 to 7.2 ps. crossings ended `SIGNOFF FAIL`,
because its pm bench stopped at ss_cold and ff_passive_high on a
singular-matrix warning during an operating point of its pump deck, which
then converged.

The transistor loop of that run ran at the lock point that calibration
sets: band search and the trim law on the counts that its settled ring
predicts at the calibration ladder's voltages, and the preset read again
from the ring in the loop. The table gives those points. Crossover and phase
margin are the linear model's on the measured Kvco and on the gain that the
detector and pump show into the real filter. The ring offset is that of the
settled ring at the preset in the loop with the detector left out, which the
models are given.

| Corner | Band | Trim code | Preset vctrl (V) | Kvco (GHz/V) | Icp DC, in the loop (uA) | Ring offset at the preset (ppm) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 7 | 0.3045 | -5.54 | 28.4, 25.9 | -175 | 6.44 | 65.2 |
| ss | 2 | 15 | 0.3189 | -4.78 | 31.7, 30.1 | 75 | 7.54 | 62.9 |
| ff | 14 | 7 | 0.3416 | -6.04 | 37.4, 32.7 | -199 | 7.26 | 62.9 |

The detector and pump delivered 0.78 to 0.83 of the charge into the real
filter that they delivered into an output held by an ideal source, because
the switch-side node of the on current source follows the output during a
pulse and keeps part of the charge (cp-switch-node-charge.md). The loop
bench prints both slopes, least squares over -40 to +40 ps (schematic). The
table gives them for the same run.

| Corner | Into the filter (uA) | Held output (uA) | Ratio | Filter, chord at ±10 / ±20 / ±40 ps (uA) |
|---|---|---|---|---|
| tt | 25.9 | 32.0 | 0.809 | 29.8 / 27.0 / 25.3 |
| ss | 30.1 | 36.3 | 0.828 | 33.6 / 31.9 / 29.4 |
| ff | 32.7 | 41.9 | 0.780 | 40.2 / 34.7 / 31.7 |

Model agreement was met at every corner in that run. The pulse-by-pulse
linear loop on the measured charge curve differed from the transistors by
7.7, 8.9 and 4.4% at tt, ss and ff, and the behavioural loop by 8.6, 10.2
and 5.2%.

The quarter-rate output (datasheet section 12) held its quadrature error to
0.33 ps and its duty error to 0.68% at every corner at 7.0 and 8.0 GHz, and
its quadrature error to 2.47 ps over 30 mismatch seeds, with 0.87 ps σ of a
spacing (schematic). The output buffer's slicer took 1.12 ps σ of the
half-rate high time as first built, so it and the stage after it were
enlarged (12 and 24 fins, 12 fF of coupling) to 0.45 ps σ
(qdiv-mismatch-budget.md). qclk and the held latches drew 18 to 19 µW at tt
with qen low, and the running output 0.11 to 0.12 mW. Lock held through the
qen step at every corner.

## 5. Crossings after the pump deck's mend (commit 736fcc7)

The pm bench's pump deck now passes the singular-matrix warning, as the
other decks with a shunt on every node do (pm-pump-op-cells.md).
`signoff sim signoff/crossings.toml pm` at both crossings afterwards gave the
phase_margin row met at 61.6 and 61.3 degrees, and `signoff run
signoff/crossings.toml` on commit 736fcc7 ended `SIGNOFF PASS`. The whole CI
was not run again on that commit.

## 6. CI run of commit ae101bf: the ring's supply pin

The ring was given its own supply pin vddr (commit 01de994), which every
bench ties to vdd. The CI run of commit ae101bf exited with 0. mazclk ended
`SIGNOFF OPEN` with only the rows of `signoff/pending` open and all five
faults caught, and crossings ended `SIGNOFF PASS`. Of its figures only the
loop's static phase error, spur and power and the jitter at ss were read
against those of the run of 451bc2f, and they agreed. Its noise bench at tt read a
kick sign spread of 39% (noise-tt-isf-spread.md).

## 7. CI run of commit ed8b1f2: the core scaled by five

The loop core was scaled in impedance by five for the row jitter_low (commit
27a3163, datasheet section 7, loop-core-scaling.md). The detector's output
drivers were sized for the pump's unequal inputs, which brought the static
phase error back to 2.2 to 3.0 ps in this run and the next
(pfd-output-drivers.md).

The CI run of commit ed8b1f2, the first on the scaled core, met jitter_low at
every corner (0.85, 0.91 and 0.75 ps at the worst lock point, model) but
missed two rows that had been met: logic_bench, and relock, which had no ss
figure (ci-run-ed8b1f2.md). mazclk ended `SIGNOFF FAIL` and the run exited
with 2.

The logic bench's nominal pump current is now the scaled core's (commit
bc976c1). Its one other failure, vctrl above the clamp on the 12.6%
reference step of case 5, came from the recorded fit, which now carries the
detector gain into the real filter (0.86) where the fit before carried the
held gain (1.15). The loop slips and lol trips before vctrl reaches the
clamp. That check stays in as a listed miss, not counted in failures and
listed in `signoff/pending` (commit f3dba2f, logic-case5-large-step.md). The
review's own case, rail_short, reaches the clamp before lol.

The model bench at ss had stopped on ngspice's exit status after a transient
that aborted at its very stop time with all its data. The ring deck now ends
with its own quit (commit 84ce993, model-bands-deck-exit.md).

## 8. CI run of commit 7727fef

The CI run of commit 7727fef exited with 0 after 3839 s of wall time,
against its longest lock deck of 32.3 minutes (ci-time.md, section 6).
mazclk ended `SIGNOFF OPEN`, with every row met except those of the
temperature tracking, which are not built and stand in `signoff/pending`,
and all five faults caught. crossings ended `SIGNOFF PASS`. The run of
`signoff/mazclk.toml` is therefore not signed off. The table gives its
figures. The run of ed8b1f2 gave the same figures where both measured.

| Row | tt | ss | ff | Kind |
|---|---|---|---|---|
| band_high, code 0 at 0.20 V (GHz) | 12.38 | 9.11 | 15.26 | schematic |
| band_low, code 15 at 0.45 V (GHz) | 4.22 | 2.63 | 6.54 | schematic |
| band_overlap | 0.591 | 0.508 | 0.635 | schematic |
| cp_mismatch, 0.20 to 0.45 V (%) | 0.21 | 0.48 | 0.20 | schematic |
| cp_mismatch_run, worst of 30 seeds (%) | 1.56 | | | schematic |
| lock_tt and lock, last 25 cycles (ps) | 3.67 | 3.52 | 5.01 | schematic |
| static_phase_error (ps) | 2.57 | 2.21 | 2.96 | schematic |
| reference_spur (dBc) | -66.8 | -67.3 | -61.9 | schematic |
| power, quarter-rate output running (mW) | 5.76 | 3.68 | 8.54 | schematic |
| model_agreement, worse model (%) | 10.8 | 8.9 | 6.5 | model |
| phase_margin, every band and channel in reach (deg) | 63.7 | 61.1 | 57.0 | model |
| relock, channel 2 and its neighbour in the same band (ns) | 493 | 729 | 289 | model |
| cold_lock (us) | 2.50 | 2.77 | 2.30 | model |
| duty cycle at the serializer load (%) | 49.9 | 49.6 | 49.9 | schematic |
| quarter_phase_error, 7.0 and 8.0 GHz (ps) | 0.22 | 0.31 | 0.25 | schematic |
| quarter_duty, 7.0 and 8.0 GHz (%) | 0.60 | 0.36 | 0.68 | schematic |
| quarter_phase_error_run, worst of 30 seeds (ps) | 2.44 | | | schematic |
| logic_bench failures, bad reference flagged, reset unknowns | 0, 1, 0 | | | model |
| jitter at channel 2 (ps rms) | 0.76 | 0.81 | 0.64 | model |
| jitter_low, worst lock point (ps rms) | 0.85 | 0.91 | 0.75 | model |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, 51.4 ps, 23.1 ps | | | extracted |

The noise bench of that run also gave the supply figures of vdd for the pump
and bias, the ladder, the dividers and the output buffer, beside those of
vddr (model on schematic block runs, datasheet section 7,
supply-vdd-figures.md). Each was read as the ripple or noise on one path that
raises the loop's own jitter by 0.5 ps rms at the channel-2 lock point, which
is a supply term of 0.95 to 1.03 ps on its own. The tightest path on vdd, the
dividers, allowed 4.7 to 9.4 mV of in-band ripple on its own, against 21 to
27 µV on vddr.

The lock plot and the cold lock plot at tt are from the loop and model
benches of the runs of ed8b1f2 and 7727fef, which drew the same plots. The
phase noise by source at ss is from the noise bench of the same runs, and
the tuning curves were drawn by `model/plot_tuning.py` (the second step of
`make plots`) from the vco bench at tt of the run of ed8b1f2 (schematic).
