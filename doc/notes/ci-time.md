# CI time

CI runs the two configurations side by side: `signoff/mazclk.toml` on every
core, and `signoff/crossings.toml` beside it on two (Makefile, target
signoff). signoff starts the benches that run at corners first and those
with no corner (logic, flow) as slots free up, whatever their place in the
configuration, and it runs the faults' reruns only after the whole spec
phase. CI's wall time is therefore the spec phase, which ends with the
longest loop bench, then the longest fault rerun.

Inside the loop bench the lock deck runs beside the block runs and the
behavioural loop that the models need (`blocks::parallel` in
bench/blocks.tcl), and the pm bench runs its reach and pump runs beside its
detector. A bench then takes one more core for a few minutes, and the lock
deck starts about four minutes into the bench, after calibration and the two
first-edge decks that it depends on.

## 1. The run

`bash .ci/run` ran on a fresh clone of commit 13d4877 with an empty HOME and
`CI=true` on the eight-core machine, with nothing else running: exit 0,
SIGNOFF OPEN for mazclk (20 of 31 spec items, the open ones all in
`signoff/pending`, all four faults caught) and SIGNOFF PASS for crossings.
The wall times are given in the table below.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 3192 s (53.2 min) |
| spec phase of mazclk | 2380 s (39.7 min) |
| faults phase of mazclk | 726 s (12.1 min) |
| spec phase of crossings, beside it | 768 s |
| longest loop bench (ff) | 39.6 min |
| longest lock deck (ff), within it | 35.7 min |

The run exceeds its longest loop bench by 13.6 minutes, within the aim of 15,
and its longest lock deck by 17.5 minutes. The faults phase is the flow's
rerun for ctrl_route_single_pass (11.6 minutes), beside the pm rerun for
filter_c1_decade, whose ff corner waits for a slot and ends 0.4 minutes
after it, and the logic rerun (6.6 minutes).

## 2. CPU time

Command benches print their own CPU seconds (cpu_s, or cpu_logic_s for the
logic bench). For the decks (vco, cp, outbuf) and for cp_mismatch, which
print none, the time from the run folder's first file to its last write is
given, which is the CPU time of a single-threaded run plus any wait for a
core. The table gives the CPU minutes of every bench and rerun of this run.

| Bench | tt | ss | ff | Minutes |
|---|---|---|---|---|
| vco (deck) | 7.5 | 10.0 | 9.0 | 26.5 |
| cp (deck) | 0.1 | 0.1 | 0.1 | 0.3 |
| cp_mismatch (30 seeds, tt) | 2.2 | | | 2.2 |
| outbuf (deck) | 2.1 | 2.3 | 2.7 | 7.1 |
| pm | 5.8 | 5.1 | 7.1 | 18.0 |
| model | 14.8 | 15.2 | 13.8 | 43.8 |
| loop | 37.4 | 37.4 | 39.6 | 114.4 |
| noise (ss only, its row's corner) | | 6.1 | | 6.1 |
| logic (no corner) | 11.8 | | | 11.8 |
| flow (no corner) | 32.5 | | | 32.5 |
| crossings: cp at ss_passive_low, outbuf and pm at ss_cold and ff_passive_high | | | | 20.9 |
| fault bandsearch_farther_neighbour (logic rerun) | 14.3 | | | 14.3 |
| fault filter_c1_decade (pm rerun at three corners) | 6.5 | 5.9 | 8.1 | 20.5 |
| fault replica_resistor_value (cp rerun at three corners) | 0.1 | 0.1 | 0.1 | 0.3 |
| fault ctrl_route_single_pass (flow rerun) | 28.8 | | | 28.8 |
| Sum | | | | 347.5 |

The sum is 347 minutes against the aim of 180, and much of the excess is the
machine's slowing under load. The lock deck at tt took 5.8 s of CPU per
simulated ns in a `signoff sim signoff/mazclk.toml loop --corner tt` run
earlier the same day, with fewer runs on the machine (a model bench, the flow
bench and a channel sweep for part of it), and 8.1, 7.7 and 8.8 s at tt, ss
and ff in this run, where every core was busy. A run's CPU time grows by
about 1.4 to 1.5 times when all eight cores are loaded, so the CPU minutes of
a run depend on the load as much as on the work. That loop bench at tt took
28.7 CPU minutes and 23.8 wall minutes, against 37.4 and 37.4 here.

## 3. Cuts and costs

These changes went in with the run above. The run of commit ccb3768 (the
first four rows without the last) is given for comparison: 3563 s of wall,
spec phase 2592 s, faults phase 901 s.

| Change | Effect |
|---|---|
| loop bench: lock deck beside the detector, open-loop ring, compliance, pump, divider and behavioural runs | longest loop bench 47.2 min (b43c1d2) to 43.2 (ccb3768) and 39.6 (13d4877); 23.8 min of wall for 28.7 of CPU at tt in a `signoff sim` run |
| pm bench: reach and pump beside the detector | 2.8 min of wall at tt for 4.0 of CPU in a `signoff sim` run; the fault's pm rerun at ff 7.0 min of wall |
| flow: routing on eight threads | same figures; 10.9 min of wall beside a loop and a model bench (doc/notes/flow-cpu.md, run 11); its fault rerun 14.5 min of wall in ccb3768 under the load of the logic and pm reruns, 11.6 in 13d4877 |
| flow second in signoff/mazclk.toml | no effect: signoff starts benches with no corner last (23.5 min into the spec phase here) |
| logic bench: four cases at a time instead of two | its fault rerun 14.9 min (ccb3768) to 6.6 (13d4877); the bench itself 13.4 to 4.3 min of wall |

The crossings' pm bench takes the same parallel runs, so the crossings now
run up to four ngspice processes beside mazclk's.

What is left above the loop bench is the faults phase, bounded by the flow's
rerun. What is left above the lock deck is also the four minutes of
calibration and first-edge decks before it, and its slowing under load.

## 4. Main job

After this run only documents, plots copied from it, the notes and the two
sweep tables changed. `make sim` then ran on a fresh clone of commit 71dbbc6
with an empty HOME: exit 0, every row of the loop bench met at tt with the
figures of the CI run, and doc/plots/lock_tt.png delivered, in about 31
minutes of wall time from set-up, with nothing else on the machine (lock deck 7.4 s of
CPU per simulated ns).
