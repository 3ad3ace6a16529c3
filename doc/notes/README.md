# Design notes

Each note holds one design choice or one failure with its cause and fix, and
every figure in it names the run that made it. The notes are listed below by
block, one line a note.

## 1. vco and ring

- [vco-band-plan.md](vco-band-plan.md): ring, headers and band bank sizes, with measured band figures.
- [vco-band-overlap.md](vco-band-overlap.md): band overlap at ss, mended with smaller band switches.
- [vco-corner-spread.md](vco-corner-spread.md): corner spread of the first-cut ring that set the band plan.
- [vco-off-plate-bias.md](vco-off-plate-bias.md): off band plates held at vring by a PMOS a plate.
- [vco-bench-control.md](vco-bench-control.md): vco bench's tuning table lost to wrdata and a vector name.
- [vco-bench-step-by-band.md](vco-bench-step-by-band.md): vco bench steps each band by its period, with a halving retry.
- [vco-pushing-settle.md](vco-pushing-settle.md): settling windows of the supply pushing run, retried with a doubled wait.
- [vco-band-drivers.md](vco-band-drivers.md): band bits buffered on vddr inside the cell, sizes, bench before and after, driver path's sensitivity.
- [vcmp-window-comparators.md](vcmp-window-comparators.md): window comparators and the ladder's tracking taps, their trip points and kick over 30 seeds, the loop deck's operating point with them, and the first build withdrawn.
- [track-dac-sizing.md](track-dac-sizing.md): tracking path's need at 0 and 105 °C, the header-slice DAC as built (range, steps, fine range, mismatch), and the attempts at the step and monotonic rows.

## 2. Pump and bias

- [cp-switch-drive.md](cp-switch-drive.md): net charge with both switches pulsed, cut by cross-coupled switch drive.
- [cp-switch-node-charge.md](cp-switch-node-charge.md): charge kept by the switch-side nodes, held output against the real filter.
- [cp-error-amplifier-swing.md](cp-error-amplifier-swing.md): error amplifier output swing at the bottom of the control range.
- [cp-loop-compensation.md](cp-loop-compensation.md): replica loops ringing, settled by a series resistor on each capacitor.
- [cp-replica-latch.md](cp-replica-latch.md): starved replica latch at ss, broken by two weak devices.
- [cp-mismatch-sizing.md](cp-mismatch-sizing.md): current source unit size for the 30-seed mismatch run.
- [cp-operating-point.md](cp-operating-point.md): mismatch seeds that failed their operating point, and the node shunt.
- [cp-bias-start-up.md](cp-bias-start-up.md): cpbias start-up left on by a weak sense device.
- [cp-bias-start-up-release.md](cp-bias-start-up-release.md): start-up half on at ff with high passives, margin 54.1° to 57.3°.
- [trim-base-cold.md](trim-base-cold.md): pump trim base lowered to 12 units for the slow, cold ring.
- [wire-loads-doubled.md](wire-loads-doubled.md): detector and pump wire loads doubled in place of layout, margins before and after.

## 3. Detector

- [pfd-reset-width.md](pfd-reset-width.md): reset path widened to bring the up and dn overlap to 43 ps.
- [pfd-reference-fanout.md](pfd-reference-fanout.md): shared reference buffer skewed the detector bench, one buffer each now.
- [pfd-operating-point.md](pfd-operating-point.md): detector bench has no operating point, so it starts from uic.
- [pfd-output-drivers.md](pfd-output-drivers.md): output drivers resized for the scaled pump's switch gates.

## 4. Filter

- [loop-core-scaling.md](loop-core-scaling.md): core scaled by five, the filter's poles and zeros, C3/C2 moved.
- [force-settling.md](force-settling.md): C1 through the calibration force path against the controller's waits.

## 5. Dividers

- [divider-channel-write.md](divider-channel-write.md): channel write in lock against the swallow counter's reload.
- [divider-plot-scope.md](divider-plot-scope.md): divider results lost between ngspice plots, kept in shell variables.
- [divider-run-time.md](divider-run-time.md): divider bench step and windows cut to 3 to 5 minutes a corner.

## 6. Output buffer and quarter-rate output

- [outbuf-duty-cycle.md](outbuf-duty-cycle.md): first output buffer's duty cycle, superseded by the coupled buffer.
- [outbuf-duty-crossings.md](outbuf-duty-crossings.md): output buffer AC-coupled into a self-biased stage for duty at every crossing.
- [qdiv-sizing.md](qdiv-sizing.md): first sizes of qclk and qdiv, and what sets a spacing.
- [qdiv-mismatch-budget.md](qdiv-mismatch-budget.md): quarter-rate mismatch budget, the slicer enlarged from 1.12 to 0.45 ps σ.

## 7. Controller and flow

- [ctrl-sequence.md](ctrl-sequence.md): controller modules, sequence, registers and Icarus bench.
- [ctrl-crossings.md](ctrl-crossings.md): controller clock domains, reset synchronisers and crossings.
- [ctrl-output-register.md](ctrl-output-register.md): OUTPUT register and qen, with the failures met adding them.
- [trim-write-counts.md](trim-write-counts.md): trim after a channel write, from the calibration counts scaled to the new ratio.
- [ctrl-bench-reset-release.md](ctrl-bench-reset-release.md): controller bench's writes dropped in the reset synchroniser after release.
- [ctrl-bench-trim-override.md](ctrl-bench-trim-override.md): controller bench overrode the RTL's trim constant, hiding a wrong value.
- [ctrl-bench-trim-tolerance.md](ctrl-bench-trim-tolerance.md): trim tolerance of the controller bench at small count differences.
- [logic-bench.md](logic-bench.md): logic bench, the controller around the behavioural loop, and its cases.
- [logic-case5-large-step.md](logic-case5-large-step.md): case 5's large reference step slips before the clamp, a listed miss.
- [ctrl-flow.md](ctrl-flow.md): controller through the stock OpenROAD flow on ASAP7, constraints and corners.
- [ctrl-flow-gray-bus.md](ctrl-flow-gray-bus.md): top bit of the Gray bus left out of its timing exception.
- [ctrl-flow-calcount-setup.md](ctrl-flow-calcount-setup.md): cal_clk window counter missing setup at the slow corner.
- [flow-cpu.md](flow-cpu.md): flow bench run time by stage and thread count.

## 8. Loop and models

- [loop-start-state.md](loop-start-state.md): start state of the transistor loop from uic.
- [loop-bringup-aids.md](loop-bringup-aids.md): loop bench first closed on behavioural stand-ins, three faults found.
- [loop-block-swaps.md](loop-block-swaps.md): transistor blocks swapped into the loop one group at a time.
- [loop-ss-start.md](loop-ss-start.md): vctrl rising at the start at ss, from the fb flip-flop's start state.
- [loop-static-phase-error.md](loop-static-phase-error.md): static phase error from the slow fdiv edge, mended by a tapered buffer.
- [loop-ring-offset-settling.md](loop-ring-offset-settling.md): settled ring offset at the preset, and two failures on the way.
- [loop-ring-read-coupled-buffer.md](loop-ring-read-coupled-buffer.md): ring in the loop read from o1 behind the coupled buffer.
- [loop-coupling-start.md](loop-coupling-start.md): output buffer's coupling capacitor started at its running charge.
- [loop-lock-operating-point.md](loop-lock-operating-point.md): lock deck operating point seeded from the first-edge deck.
- [make-sim-progress.md](make-sim-progress.md): the main job's progress line, and why it gives CPU minutes and not simulated ns.
- [loop-cpu-time.md](loop-cpu-time.md): CPU time of the transistor loop per simulated ns.
- [loop-model-agreement.md](loop-model-agreement.md): both models against the transistor loop, and six attempts.
- [model-behavioural-loop.md](model-behavioural-loop.md): behavioural loop deck, its blocks and the controller in d_cosim.
- [model-fit.md](model-fit.md): fit of the behavioural loop from block runs at a corner.
- [model-relock-every-pair.md](model-relock-every-pair.md): relock of every one-channel write in a band, pulse by pulse, and the worst on the behavioural loop.
- [model-ring-edge-jitter.md](model-ring-edge-jitter.md): behavioural ring edges jittered by one time step.
- [model-ring-start-phase.md](model-ring-start-phase.md): behavioural ring's start phase, moved outside idt's initial condition.
- [model-bands-deck-exit.md](model-bands-deck-exit.md): ring deck exit status at ss after a complete run, now quit.
- [osdi-model-card.md](osdi-model-card.md): ngspice dropped the first OSDI card parameter, so R1 stayed at tt.
- [pm-bench.md](pm-bench.md): pm bench, the linear loop's phase margin after trim.
- [pm-every-band-in-reach.md](pm-every-band-in-reach.md): pm bench over every band at every channel in reach.
- [pm-pump-op-cells.md](pm-pump-op-cells.md): singular-matrix warning in the pm pump deck at two crossings.

## 9. Noise and supply

- [noise-budget.md](noise-budget.md): noise budget method and figures before the core was scaled.
- [noise-isf-sign-pairs.md](noise-isf-sign-pairs.md): ring kicks in sign pairs, and the line before a kick.
- [noise-isf-next-kick.md](noise-isf-next-kick.md): the line after a kick ended inside the next kick, now where its current starts.
- [noise-tt-isf-spread.md](noise-tt-isf-spread.md): kick sign spread at tt in the CI run of ae101bf.
- [noise-bench-cpu.md](noise-bench-cpu.md): ring readings cut to 54 kicks from 240, and the output buffer deck from settled plates.
- [supply-vdd-figures.md](supply-vdd-figures.md): ripple and noise of 0.5 ps own jitter on every supply path, channel 2 and worst point.

## 10. Benches and CI

- [ci-time.md](ci-time.md): wall and CPU time of each CI run, bench by bench.
- [range-crossings.md](range-crossings.md): block benches at the crossings of the ranges, and the mends.
- [sweeps.md](sweeps.md): channel and band sweeps outside CI, and their last runs.

## 11. Runs

- [run-history.md](run-history.md): runs that set the published figures, by commit.
- [ci-run-ed8b1f2.md](ci-run-ed8b1f2.md): CI run of ed8b1f2, the first on the scaled core, three rows open.
