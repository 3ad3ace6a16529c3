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

`bash .ci/run` ran on a fresh clone of commit 451bc2f with an empty HOME and
`CI=true` on the eight-core machine, with nothing else running, and exited
with 2. mazclk ended SIGNOFF OPEN (23 of 31 spec items, the open ones all in
`signoff/pending`, all five faults caught), and crossings ended SIGNOFF FAIL,
because its pm bench stopped on a singular-matrix warning in its pump deck at
ss_cold and ff_passive_high (doc/notes/pm-pump-op-cells.md). The pump deck was
mended after this run, and CI was not run again. The wall times are given in
the table below.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 3904 s (65.1 min) |
| spec phase of mazclk | 2935 s (48.9 min) |
| faults phase of mazclk | 906 s (15.1 min) |
| spec phase of crossings, beside it | 1082 s |
| longest loop bench (ss) | 48.9 min |
| lock decks at tt, ss and ff, within the loop benches | 33.3, 32.5 and 35.2 CPU min |

The run exceeds its longest loop bench by 16.2 minutes, 1.2 over the aim of
15. The faults phase ended with the pm rerun of filter_c1_decade at ff, which
waited 4 minutes for a slot behind the new qdiv reruns of
qdiv_buffer_half_drive, and ran 11 minutes beside them and the flow's rerun.
The lock deck grew with the quarter-rate output (qclk, qdiv and four INVx4
loads, each the kit cell's netlist): 9.98, 9.75 and 10.56 s of CPU
per simulated ns at tt, ss and ff, against 8.1, 7.7 and 8.8 in the run of
commit 13d4877, so the loop benches took 47.6 to 48.9 minutes against 39.6.
The other benches of the spec phase all ended by 44.2 minutes, off the
critical path. Each lock deck ran on a core of its own, so its wall time is
about its CPU time: the run exceeds its longest lock deck (ff, about 35
minutes) by about 30 minutes.

## 2. CPU time

Command benches print their own CPU seconds (cpu_s, or cpu_logic_s for the
logic bench). For the decks (vco, cp, outbuf, qdiv) the time from the run
folder's first file to its last write is given, which is the CPU time of a
single-threaded run plus any wait for a core. The table gives the CPU
minutes of every bench and rerun of this run.

| Bench | tt | ss | ff | Minutes |
|---|---|---|---|---|
| vco (deck) | 5.9 | 8.4 | 7.0 | 21.3 |
| cp (deck) | 0.1 | 0.0 | 0.1 | 0.2 |
| cp_mismatch (30 seeds, tt) | 1.9 | | | 1.9 |
| outbuf (deck) | 6.8 | 6.5 | 7.2 | 20.5 |
| qdiv (deck) | 6.3 | 5.8 | 6.7 | 18.9 |
| qdiv_mismatch (30 seeds, tt, three at a time) | 28.1 | | | 28.1 |
| pm | 5.8 | 5.2 | 6.8 | 17.7 |
| model | 14.3 | 14.6 | 13.8 | 42.8 |
| loop | 43.6 | 45.9 | 45.4 | 134.9 |
| noise (ss only, its row's corner) | | 5.5 | | 5.5 |
| logic (no corner) | 12.6 | | | 12.6 |
| flow (no corner) | 30.9 | | | 30.9 |
| crossings: outbuf and pm at ss_cold and ff_passive_high (pm stopped early) | | | | 32.9 |
| fault bandsearch_farther_neighbour (logic rerun) | 13.3 | | | 13.3 |
| fault filter_c1_decade (pm rerun at three corners) | 5.7 | 5.0 | 7.6 | 18.4 |
| fault replica_resistor_value (cp rerun at three corners) | 0.1 | 0.0 | 0.1 | 0.2 |
| fault ctrl_route_single_pass (flow rerun) | 27.0 | | | 27.0 |
| fault qdiv_buffer_half_drive (qdiv rerun at three corners) | 4.5 | 9.3 | 9.7 | 23.6 |
| Sum | | | | 450.7 |

The sum is 451 minutes against the aim of 180. The quarter-rate output added
about 100 of them: the qdiv and qdiv_mismatch benches (47), its fault (24)
and the lock decks' growth (about 28 over the three corners). A run's CPU
time grew by 1.4 to 1.5 times with all eight cores loaded in the run of
commit 13d4877, and the sum above is of a loaded machine.

The quarter-rate benches were cut before they went in: the qdiv deck reads
each band code once for both targets and reads the quarter-rate run at a
1 ps step (within 0.01 ps of a 0.5 ps step, at 0.56 of its CPU in a scratch
run of seed 26), and the mismatch seeds start from the nominal run's band
and vctrl with settled plates, so each seed is one 7.75 ns transient. What
would pay for the rest is open. A fault reruns its row at every corner, and
the lock deck's growth was not broken down between qclk, the held latches
and the four kit INVx4 loads.

## 3. Cuts and costs of the previous run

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

`make sim` ran on a fresh clone of commit ce1034b (the sources of the CI run
of 7727fef and its documents) with HOME set to an empty folder in the clone,
with nothing else running: exit 0 after 1425 s of wall time from set-up,
every row of the loop bench met at tt with the figures of the CI run
(static phase error 2.57 ps, lock 3.67 ps, power 5.76 mW, model agreement
10.8%), and doc/plots/lock_tt.png delivered, equal byte for byte to the
committed plot. Its lock deck took 1249 s of CPU, 6.24 s a simulated ns. The
paragraph below is of commit 71dbbc6.

After this run only documents, plots copied from it, the notes and the two
sweep tables changed. `make sim` then ran on a fresh clone of commit 71dbbc6
with an empty HOME: exit 0, every row of the loop bench met at tt with the
figures of the CI run, and doc/plots/lock_tt.png delivered, in about 31
minutes of wall time from set-up, with nothing else on the machine (lock deck 7.4 s of
CPU per simulated ns).

## 4. The run of commit ae101bf

`bash .ci/run` ran on a fresh clone of commit ae101bf with an empty HOME and
`CI=true`, with nothing else running, and exited with 0 after 1602 s of wall
time (spec phase of mazclk 1193 s, faults phase 382 s, crossings 461 s
beside it). mazclk ended SIGNOFF OPEN (23 of 32 spec items, the open ones all
in `signoff/pending`, all five faults caught) and crossings SIGNOFF PASS. The
machine ran the lock decks much faster than in the run of 451bc2f: the loop
benches took 18.6, 19.2 and 19.2 CPU minutes at tt, ss and ff, so the run
exceeds its longest loop bench by about 7 minutes. The noise bench now runs
at every corner, because jitter_low is judged at tt, ss and ff, for 2.5 CPU
minutes a corner. The command benches printed these CPU minutes in all:
loop 57.1, model 20.1, qdiv_mismatch 11.9, flow 11.2, pm 7.7, noise 7.6,
logic 7.1. The decks (vco, cp, outbuf, qdiv) and cp_mismatch print no CPU
time, and their run folders were not timed in this run. An earlier run of
commit b26e0ae ended SIGNOFF FAIL in 1569 s, because the noise bench found no
voltage for the ring's new supply node vddr.

The lock decks inside the loop benches took 870, 781 and 826 s of CPU at ff,
ss and tt, so the run's 1602 s exceed its longest lock deck (ff, 14.5
minutes) by about 12 minutes. The faults' reruns printed these CPU minutes:
bandsearch_farther_neighbour (logic) 6.5, ctrl_route_single_pass (flow)
10.1, filter_c1_decade (pm) 2.5, 2.2 and 3.3 at tt, ss and ff. The reruns of
replica_resistor_value (cp deck) and qdiv_buffer_half_drive (qdiv deck) print
no CPU time and were not timed.

## 5. The run of commit ed8b1f2

`bash .ci/run` ran on a fresh clone of commit ed8b1f2 (the loop core scaled
by five) with an empty HOME and `CI=true`, with single-bench runs of this
work beside it for part of the time (the logic bench at tt, about 10 CPU
minutes). The spec phase of mazclk took 2684 s and ended FAIL (two rows
open, doc/notes/ci-run-ed8b1f2.md). The faults phase took 795 s (four of five faults caught; bandsearch_farther_neighbour could not be judged, because logic_bench fails without it), crossings ended SIGNOFF PASS in 860 s beside it, and the run exited 2 after 3525 s of wall time, 59 minutes, against its longest loop bench of about 41 minutes of wall (38.9 CPU minutes under load) and the aim of 30 minutes. The command benches printed
these CPU minutes: loop 38.1, 38.9 and 38.6 at tt, ss and ff (115.6), noise
22.5, 22.0 and 22.5 (67.0), model 12.6 at tt and 12.5 at ff (the ss run
stopped in its bands deck and printed none), qdiv_mismatch 23.5, pm 5.5,
4.3 and 5.9 (15.8). The lock decks took 1774, 1593 and 1701 s of CPU at tt,
ss and ff, against 826, 781 and 870 in the run of ae101bf: the scaled ring
and pump take about twice the CPU per simulated nanosecond. The noise bench
now reads three rings with 240 kicks each, nine times its CPU of the run of
ae101bf. The sum of the benches that print their CPU is about 235 minutes
with the logic bench (about 10) and the flow (about 11 in earlier runs, not
read in this one), against the aim of 180; the noise bench's kick count
(60 a node) and the lock decks are where it can be cut.

## 6. The run of commit 7727fef

`bash .ci/run` ran on a fresh clone of commit 7727fef (the loop core scaled
by five, the ring deck's quit, the logic bench's listed miss and the vdd
figures of the noise bench) with an empty HOME and `CI=true`, with nothing
else running, and exited with 0. mazclk ended SIGNOFF OPEN: 24 of 32 spec
items passed, the eight open ones are the tracking and drift rows in
`signoff/pending`, and all five faults were caught. crossings ended SIGNOFF
PASS beside it.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 3839 s (64.0 min) |
| spec phase of mazclk | 3036 s (50.6 min) |
| faults phase of mazclk | 749 s (12.5 min) |
| spec phase of crossings, beside it | 819 s |
| loop benches at tt, ss and ff (CPU, each on its own cores) | 40.7, 41.5 and 41.3 min |
| lock decks at tt, ss and ff, within the loop benches | 1863, 1747 and 1939 s of CPU (31.1, 29.1 and 32.3 min; 9.31, 8.74 and 9.70 s a simulated ns) |

The run exceeds its longest lock deck (ff, 32.3 minutes) by about 32
minutes, and the aim of 30 minutes by 34. The three loop benches started
first and took 46.8 to 47.2 minutes of wall from their first file to their
last, for 41 CPU minutes each: the lock deck, the calibration and first-edge
decks before it and the runs beside it, on a machine where every core was
busy. The spec phase ended 3.4 minutes after them, and the faults phase
followed, bounded by the pm rerun of filter_c1_decade (12.4 minutes of wall
from its first file to its last) and the qdiv rerun of qdiv_buffer_half_drive
(12.1).

The lock deck alone, 10 ns of the tt deck of this run on an idle machine
(`ngspice -b` by hand with the project's start-up file), took 77 s of CPU,
7.7 s a simulated ns: 4033 time points, every step at the 2.5 ps limit, none
rejected, 3.75 Newton iterations a point, and 90% of the time in loading the
matrix (1972 equations, KLU). Gear integration in place of trap gave the
same 80 s. The device count of every cell is that of the unscaled core (cp
142, vco 34), so the scaling did not add devices; the same deck ran at 4.1 s
a simulated ns in the run of ae101bf and at 8.1 to 10.6 in earlier runs on
this machine, so much of the spread between runs is the machine's own.

The CPU minutes of every bench and rerun of this run are given below.
Command benches print their own CPU seconds; for the decks (vco, cp, outbuf,
qdiv) and cp_mismatch the time from the run folder's first file to its last
write is given.

| Bench | tt | ss | ff | Minutes |
|---|---|---|---|---|
| vco (deck) | 5.9 | 8.2 | 7.0 | 21.1 |
| cp (deck) | 0.1 | 0.0 | 0.1 | 0.2 |
| cp_mismatch (30 seeds, tt) | 1.8 | | | 1.8 |
| outbuf (deck) | 8.4 | 8.7 | 8.5 | 25.6 |
| qdiv (deck) | 7.1 | 5.1 | 5.8 | 18.0 |
| qdiv_mismatch (30 seeds, tt) | 24.4 | | | 24.4 |
| pm | 4.7 | 3.7 | 6.1 | 14.5 |
| model | 12.1 | 13.2 | 12.2 | 37.6 |
| loop | 40.7 | 41.5 | 41.3 | 123.5 |
| noise (three ring readings of 240 kicks, vdd decks 1.0 to 1.2 min) | 28.4 | 26.6 | 28.5 | 83.5 |
| logic (no corner) | 11.1 | | | 11.1 |
| flow (no corner) | 26.6 | | | 26.6 |
| fault bandsearch_farther_neighbour (logic rerun) | 10.9 | | | 10.9 |
| fault filter_c1_decade (pm rerun at three corners) | | | | 15.1 |
| fault replica_resistor_value (cp rerun at three corners) | | | | 0.1 |
| fault ctrl_route_single_pass (flow rerun) | 23.4 | | | 23.4 |
| fault qdiv_buffer_half_drive (qdiv rerun at three corners) | | | | not printed, 12.1 of wall |
| Sum, without the qdiv rerun and the crossings | | | | 437.4 |

The sum is 437 minutes against the aim of 180, about what the run of
451bc2f took (451). The loop benches (124) and the noise bench (84, of which
its three ring readings take about 55) are most of it; the lock deck is
where a cut would pay twice, in CPU and in the wall time that it sets.
Nothing was cut in this change: the noise bench's kick count was set by the
reading artefacts of doc/notes/noise-isf-sign-pairs.md, and a coarser step
or shorter lock deck would move figures that are judged against limits
(static phase error over the last 25 cycles, jitter_low 0.91 ps at ss against
1.0).

## 7. The run of commit 6c555ce

`bash .ci/run` ran on a fresh clone of commit 6c555ce (the band drivers on
vddr, the supply figures of every path at channel 2 and the worst point,
relock at every pair, the noise readings of 54 kicks and the outbuf deck from
settled plates) beside the project's shared folder, with an empty HOME and
`CI=true` and nothing else running, and exited with 0. mazclk ended SIGNOFF
OPEN: 24 of 32 spec items passed, the eight open ones are the tracking and
drift rows in `signoff/pending`, all five faults were caught, and the lock
check passed. crossings ended SIGNOFF PASS. The wall times are given below.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 1880 s (31.3 min) |
| spec phase of mazclk | 1410 s (23.5 min) |
| faults phase of mazclk | 427 s (7.1 min) |
| spec phase of crossings | 290 s |
| loop benches at tt, ss and ff, first file to last | 18.0, 18.1 and 18.7 min |
| lock decks at tt, ss and ff (CPU) | 793, 762 and 828 s (3.97, 3.81 and 4.14 s a simulated ns) |

The machine of this session ran the lock deck at 3.8 to 4.1 s of CPU a
simulated ns, against 8.7 to 9.7 in the run of 7727fef, with 16 more devices
in the vco (the band drivers), so every figure of CPU below is about 0.43 of
what the same work took in that run. The run is 1.3 minutes over the aim of
30 and exceeds its longest lock deck (ff, 13.8 minutes) by 17.5 minutes: the
loop benches end at 18.7 minutes, the spec phase 4.8 minutes later with the
model benches, and the faults phase follows.

The CPU minutes of every bench and rerun are given below. Command benches
print their own CPU seconds (cpu_s, cpu_logic_s). For the decks (vco, cp,
outbuf, qdiv, and the qdiv fault's reruns) the time from the run folder's
first file to its last write is given, which is the CPU time of a
single-threaded run plus any wait for a core. The column of 7727fef repeats
section 6.

| Bench | tt | ss | ff | Minutes | 7727fef |
|---|---|---|---|---|---|
| vco (deck) | 3.5 | 4.4 | 4.3 | 12.2 | 21.1 |
| cp (deck) | 0.0 | 0.0 | 0.0 | 0.1 | 0.2 |
| cp_mismatch (30 seeds, tt) | 1.0 | | | 1.0 | 1.8 |
| outbuf (deck) | 1.9 | 1.7 | 1.8 | 5.4 | 25.6 |
| qdiv (deck) | 2.6 | 2.3 | 2.7 | 7.6 | 18.0 |
| qdiv_mismatch (30 seeds, tt) | 11.6 | | | 11.6 | 24.4 |
| pm | 2.6 | 2.1 | 3.1 | 7.8 | 14.5 |
| model (every pair in reach, the worst on the behavioural loop) | 9.4 | 9.7 | 10.2 | 29.3 | 37.6 |
| loop | 17.7 | 18.1 | 17.9 | 53.7 | 123.5 |
| noise (54-kick readings, supply decks of every path at two points) | 9.4 | 8.8 | 9.9 | 28.2 | 83.5 |
| logic (no corner) | 6.6 | | | 6.6 | 11.1 |
| flow (no corner) | 11.2 | | | 11.2 | 26.6 |
| fault bandsearch_farther_neighbour (logic rerun) | 7.1 | | | 7.1 | 10.9 |
| fault filter_c1_decade (pm rerun at three corners) | 3.1 | 2.3 | 3.3 | 8.6 | 15.1 |
| fault replica_resistor_value (cp rerun at three corners) | | | | 0.1 | 0.1 |
| fault ctrl_route_single_pass (flow rerun) | 10.5 | | | 10.5 | 23.4 |
| fault qdiv_buffer_half_drive (qdiv rerun at three corners, wall) | 2.5 | 4.6 | 4.3 | 11.4 | not printed |
| crossings: outbuf (wall) and pm at ss_cold and ff_passive_high, cp at ss_passive_low | | | | 9.3 | not given |
| Sum, without the crossings | | | | 212.4 | 437.4 without the qdiv rerun |

The sum is 212 minutes against the aim of 180, on a machine about 2.3 times
as fast as that of the run of 7727fef. At that run's speed it would be about
490 minutes, because the model bench now runs every write in reach and a
second behavioural run, and the noise bench the supply decks of every path at
two points.

**Noise bench.** Its three ring readings were cut from 240 kicks to 54
(`doc/notes/noise-bench-cpu.md`). Before and after on one idle machine, the
readings' part of the bench fell to 42 to 47% of its CPU with every jitter
figure within 0.5%. The supply decks of every path at channel 2 and at the
worst point (`doc/notes/supply-vdd-figures.md`) add 178 to 196 s a corner,
so the whole bench runs at 73 to 75% of the bench before the cut on that
machine (546, 498 and 577 s against 747, 682 and 768 s at tt, ss and ff). Set
against the lock deck of the same run, it took 0.71, 0.70 and 0.72 of the
lock deck's CPU in this run against 0.91, 0.91 and 0.88 in the run of
7727fef. The half that the review asked for is met by the readings and not
by the whole bench, which stays listed in `signoff/pending`
(noise_bench_cpu). The jitter figures of this run are within 0.4% of the run
of 7727fef (0.849, 0.910 and 0.750 ps at the worst point, 0.763, 0.812 and
0.643 ps at channel 2).

**Outbuf deck.** It starts from settled plates and a settled slicer, and
took 1.7 to 1.9 minutes a corner, 0.21 of the run of 7727fef (0.60 to 0.64
of its CPU on one machine, `doc/notes/noise-bench-cpu.md` section 4).

**Main job.** `make sim` ran on a fresh clone of commit 3515880 (the sources
of this CI run and its documents) with HOME set to an empty folder in the
clone and nothing else running: exit 0 after 893 s of wall time from set-up
(17.7 minutes of CPU), every row of the loop bench met at tt with the figures
of the CI run (lock 3.66 ps, static phase error 2.56 ps, power 5.76 mW, model
agreement 11.0%), and doc/plots/lock_tt.png delivered, equal byte for byte to
the committed plot. The progress line came every half minute: 13 block runs
and no lock deck for the first 1.5 minutes, then the lock deck's CPU minutes
(0.4 at 2.0 minutes, 11.9 at 13.5 minutes).

The faults phase ended with the qdiv and pm reruns, 7.1 minutes after the
spec phase. What is left above the lock deck is the model bench (its pair
run and cold lock run one after the other, 12.6 to 13.4 minutes of wall) and
the faults phase.

## 8. The run of commit 014950d

`bash .ci/run` ran on a fresh clone of commit 014950d (the output deck of the
noise bench in one transient whose supplies step in turn) beside the
project's shared folder, with an empty HOME and `CI=true` and nothing else
running, and exited with 0. mazclk ended SIGNOFF OPEN: 24 of 32 spec items
passed, the eight open ones are the tracking and drift rows in
`signoff/pending`, all five faults were caught, and the lock check passed.
crossings ended SIGNOFF PASS. pytest passed 365 tests.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 1767 s (29.5 min) |
| spec phase of mazclk | 1339 s (22.3 min) |
| faults phase of mazclk | 388 s (6.5 min) |
| spec phase of crossings | 315 s |
| loop benches at tt, ss and ff, first file to last | 17.7, 18.0 and 17.8 min |
| lock decks at tt, ss and ff (CPU) | 765, 718 and 798 s (3.82, 3.59 and 3.99 s a simulated ns) |

The lock deck ran at 3.6 to 4.0 s of CPU a simulated ns, about the speed of
the run of 6c555ce (3.8 to 4.1), so the two runs' CPU figures compare
directly. The run is within the aim of 30 minutes and exceeds its longest
loop bench by 11.5 minutes. `time` gave 188.6 minutes of user and 9.3 of
system CPU for the whole run.

The CPU minutes of every bench and rerun, read as in section 7 (command
benches print cpu_s or cpu_logic_s; for the decks the time from the run
folder's first file to its last write). The column of 6c555ce repeats
section 7.

| Bench | tt | ss | ff | Minutes | 6c555ce |
|---|---|---|---|---|---|
| vco (deck) | 3.5 | 4.6 | 4.1 | 12.2 | 12.2 |
| cp (deck) | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 |
| cp_mismatch (30 seeds, tt) | 0.9 | | | 0.9 | 1.0 |
| outbuf (deck) | 1.7 | 1.7 | 1.8 | 5.2 | 5.4 |
| qdiv (deck) | 2.8 | 2.1 | 2.5 | 7.4 | 7.6 |
| qdiv_mismatch (30 seeds, tt) | 11.0 | | | 11.0 | 11.6 |
| pm | 2.7 | 2.2 | 2.9 | 7.8 | 7.8 |
| model (every pair in reach, the worst on the behavioural loop) | 9.3 | 9.5 | 9.7 | 28.5 | 29.3 |
| loop | 17.4 | 17.6 | 17.5 | 52.5 | 53.7 |
| noise (54-kick readings, supply decks of every path at two points, one output transient) | 7.8 | 7.0 | 8.3 | 23.1 | 28.2 |
| logic (no corner) | 6.1 | | | 6.1 | 6.6 |
| flow (no corner) | 10.3 | | | 10.3 | 11.2 |
| fault bandsearch_farther_neighbour (logic rerun) | 6.1 | | | 6.1 | 7.1 |
| fault filter_c1_decade (pm rerun at three corners) | 2.7 | 2.1 | 3.1 | 7.9 | 8.6 |
| fault replica_resistor_value (cp rerun at three corners) | | | | 0.1 | 0.1 |
| fault ctrl_route_single_pass (flow rerun) | 9.4 | | | 9.4 | 10.5 |
| fault qdiv_buffer_half_drive (qdiv rerun at three corners, wall) | 2.2 | 4.1 | 4.0 | 10.3 | 11.4 |
| crossings: outbuf (wall) at ss_cold and ff_passive_high, pm at both, cp at ss_passive_low | | | | 9.9 | 9.3 |
| Sum, without the crossings | | | | 198.8 | 212.4 |

The sum is 199 minutes against the aim of 180. The noise bench took 465, 420
and 497 s at tt, ss and ff, 0.85, 0.84 and 0.86 of the run of 6c555ce (546,
498 and 577 s), and 0.61, 0.59 and 0.62 of the lock deck's CPU in the same
run against 0.71, 0.70 and 0.72. Its supply decks (vdd_cpu_s) took 115, 110
and 122 s. Every jitter figure and every vddr figure of this run equals the
run of 6c555ce to the printed digits (0.849, 0.910 and 0.750 ps at the worst
point, 0.763, 0.812 and 0.643 ps at channel 2); the output deck's vdd figures
moved by at most 3% (qdiv at ff, worst point: 23.6 against 24.2 mV), which the
datasheet now gives from this run. The noise bench stays above half of the
bench of e8b6bf8 (`doc/notes/noise-bench-cpu.md` section 5) and stays listed
in `signoff/pending` (noise_bench_cpu). The other benches moved by up to 10%,
about the spread between two runs on one machine.

## 9. The runs of commits 3b8f644 and c42fc45

`bash .ci/run` on a fresh clone of commit 3b8f644 (the track bench) with an
empty HOME and `CI=true` exited with 0 after 2119 s of wall time (35.3
minutes), with 205.9 minutes of user and 10.2 of system CPU by `time`.
mazclk ended SIGNOFF OPEN with 24 of 32 spec items (the eight open ones are
the tracking and drift rows in `signoff/pending`), all five faults were
caught, the lock check passed, and crossings ended SIGNOFF PASS. Other runs
shared the machine during it (loop, noise, cp and track_mismatch benches by
`signoff sim`), so its wall and CPU times are above those of an idle machine
and are not set in a table; its run folder was not kept. The track bench
takes 69, 56 and 80 s of CPU at tt, ss and ff (`signoff sim`, before the CI
run), about 3.4 minutes in all.

The run of commit c42fc45 (the ladder's taps, the vcmp cell and the
track_mismatch bench) exited with 2 after 3285 s: seed 27 of cp_mismatch
found no operating point, and track_mismatch took 1643 CPU seconds. That
commit was withdrawn by the next (doc/notes/vcmp-window-comparators.md), so
the tree in CI again equals that of 3b8f644, whose run above passed.

## 10. The run of commit 23066f7

`bash .ci/run` ran on a fresh clone of commit 23066f7 (the window comparators
and the ladder's taps in the top, the track_mismatch bench, and the tracking
DAC withdrawn from the vco) with an empty HOME and `CI=true`, and nothing
else running, and exited with 0. mazclk ended SIGNOFF OPEN with 24 of 32
spec items (the eight open ones are the tracking and drift rows in
`signoff/pending`), all five faults were caught, the lock check passed,
crossings ended SIGNOFF PASS, and pytest passed 392 tests. An earlier run of
commit 67acb5e, with the DAC in the vco, exited 2 (track-dac-sizing.md
section 6); its times are not tabled.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 2389 s (39.8 min) |
| spec phase of mazclk | 1864 s (31.1 min) |
| faults phase of mazclk | 451 s (7.5 min) |
| spec phase of crossings | 415 s |
| loop benches at tt, ss and ff, first file to last | 26.6, 27.0 and 28.0 min |
| lock decks at tt, ss and ff (CPU) | 1118, 1046 and 1190 s (5.59, 5.23 and 5.95 s a simulated ns) |

`time` gave 264.3 minutes of user and 10.7 of system CPU. The whole run exceeds
its longest loop bench (ff, 28.0 minutes) by 11.8 minutes. The run misses the
aim of 30 minutes by 9.8 minutes, and the CPU sum the aim of 180 minutes by
about 84. The lock deck ran 1.46 times as long as in the run of 014950d
(765, 718 and 798 s), for the 58 transistors of vcmp in the top, 11% more
devices: each comparator regenerates once a reference cycle, and the solver
takes short steps through every decision. The loop bench took 24.5 to 25.6
CPU minutes against 17.4 to 17.6.

The CPU minutes of the benches, read as in section 8 (cpu_s of the command
benches; for the decks the time from the run folder's first file to its last
write). cp_mismatch, the flow and qdiv reruns of the faults and the
crossings' part were not read in this run.

| Bench | tt | ss | ff | Minutes | 014950d |
|---|---|---|---|---|---|
| vco (deck) | 4.9 | 5.7 | 5.1 | 15.7 | 12.2 |
| cp (deck) | 0.1 | 0.1 | 0.1 | 0.3 | 0.0 |
| outbuf (deck) | 2.2 | 2.2 | 2.4 | 6.8 | 5.2 |
| qdiv (deck) | 3.3 | 2.9 | 3.2 | 9.4 | 7.4 |
| qdiv_mismatch (30 seeds, tt) | 13.3 | | | 13.3 | 11.0 |
| pm | 2.9 | 2.3 | 3.9 | 9.0 | 7.8 |
| model | 11.2 | 11.2 | 11.4 | 33.8 | 28.5 |
| loop | 24.5 | 25.5 | 25.6 | 75.7 | 52.5 |
| noise | 9.6 | 9.0 | 10.6 | 29.1 | 23.1 |
| track (the need only) | 1.3 | 1.1 | 1.5 | 3.9 | |
| track_mismatch (comparators, 30 seeds, tt) | 17.9 | | | 17.9 | |
| logic (no corner) | 6.7 | | | 6.7 | 6.1 |
| flow (no corner) | 12.6 | | | 12.6 | 10.3 |
| fault bandsearch_farther_neighbour (logic rerun) | 6.9 | | | 6.9 | 6.1 |
| fault filter_c1_decade (pm rerun at three corners) | | | | 9.3 | 7.9 |
| Sum of the benches read | | | | 250.4 | |

The benches other than loop and track_mismatch ran 10 to 30% longer than in
section 8 with no change to their circuits (vco, outbuf, qdiv and pm did not
change), so this machine ran slower than that of the run of 014950d; the
lock deck's rise above is therefore partly the machine's. Bringing the run
back to 30 minutes needs the comparators out of the lock deck's critical
path, for instance a behavioural stand-in held to the transistor cell by the
track_mismatch bench, which is a change of what the lock deck measures and is
not made here.

## 11. The run of commit 28b3ae6

`bash .ci/run` ran on a fresh clone of commit 28b3ae6 (documents, the
pending list and one comment of the cp deck changed since 23066f7, no
circuit, bench behaviour or limit) beside the project's shared folder, with
an empty HOME and `CI=true` and nothing else running, and exited with 0.
mazclk ended SIGNOFF OPEN with 24 of 32 spec items (the eight open ones are
the tracking and drift rows in `signoff/pending`), all five faults were
caught, the lock check passed, crossings ended SIGNOFF PASS, and pytest
passed 392 tests.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 4689 s (78.2 min) |
| spec phase of mazclk | 3562 s (59.4 min) |
| faults phase of mazclk | 1016 s (16.9 min) |
| spec phase of crossings | 686 s |
| loop benches at tt, ss and ff, first file to last | 52.6, 53.3 and 55.5 min |
| lock decks at tt, ss and ff (CPU) | 2142, 2035 and 2289 s (10.7, 10.2 and 11.4 s a simulated ns) |

The circuits are those of the run of 23066f7, whose lock decks took 1118,
1046 and 1190 s, so this machine ran about 1.9 times slower, and the wall
time above says nothing about the design. The run was not wrapped in `time`,
so no CPU sum is given, and the benches' CPU minutes were not read.
