# CI time

CI runs the two configurations side by side: `signoff/mazclk.toml` on every
core, and `signoff/crossings.toml` beside it on two (Makefile, target
signoff). The loop bench stands first in `signoff/mazclk.toml`, so its three
transistor lock runs start with the spec phase, and everything else runs on
the cores they leave. signoff runs the faults' reruns only after the whole
spec phase, so CI's wall time is the longest loop bench, then the longest
fault rerun.

## 1. The run

`bash .ci/run` ran on a fresh clone of commit b43c1d2 with an empty HOME and
`CI=true` on the eight-core machine: exit 0, SIGNOFF OPEN for mazclk (19 of 31
spec items, the open ones all in `signoff/pending`, all four faults caught)
and SIGNOFF PASS for crossings. A separate run of the controller flow, a
measurement of its thread counts with two threads in routing, shared the
machine for most of the spec phase, so every figure below carries some of
that load.

The wall times are given in the table below.

| Part | Wall time |
|---|---|
| whole run, from set-up to the pending list | 3797 s (63.3 min) |
| spec phase of mazclk | 2841 s (47.4 min) |
| faults phase of mazclk | 884 s (14.7 min) |
| spec phase of crossings, beside it | 1000 s |
| longest loop bench (ff) | 47.2 min |
| longest lock deck (ff), within it | 30.8 min |

The run exceeds its longest loop bench by 16.1 minutes, against an aim of 15,
and its longest lock deck by 32.5 minutes. Both tails are known. The faults
phase is the flow's rerun for ctrl_route_single_pass (27.2 CPU minutes, about
14 minutes of wall on four routing threads) beside the logic bench's rerun
for bandsearch_farther_neighbour (12.8 CPU minutes on one core). Inside the
loop bench, 16 minutes of block runs surround the lock deck: band search and
trim (1 min), the detector deck with its held copies (3.8 min), two
first-edge decks (1.7 min), the open-loop ring (2 min), the divider (1.5 min),
the compliance and pump runs and the behavioural loop.

## 2. CPU time

Command benches print their own CPU seconds (cpu_s); for the decks and for
cp_mismatch, which print none, the time from the run folder's first file to
its last write is given, which is the CPU time of a single-threaded run plus
any wait for a core. The faults' reruns ran four at a time. The table gives
the CPU minutes of every bench and rerun of this run.

| Bench | tt | ss | ff | Minutes |
|---|---|---|---|---|
| vco (deck) | 9.3 | 11.4 | 10.6 | 31.3 |
| cp (deck) | 0.1 | 0.1 | 0.1 | 0.3 |
| cp_mismatch (30 seeds, tt) | 3.7 | | | 3.7 |
| outbuf (deck) | 2.5 | 2.8 | 3.0 | 8.3 |
| pm | 6.0 | 5.5 | 7.4 | 18.9 |
| model | 15.8 | 16.6 | 15.0 | 47.4 |
| loop | 38.3 | 38.1 | 39.8 | 116.2 |
| noise (ss only, its row's corner) | | 6.1 | | 6.1 |
| logic (no corner) | 12.6 | | | 12.6 |
| flow (no corner) | 31.5 | | | 31.5 |
| crossings: cp at ss_passive_low, outbuf and pm at ss_cold and ff_passive_high | | | | 22.3 |
| fault bandsearch_farther_neighbour (logic rerun) | 12.8 | | | 12.8 |
| fault filter_c1_decade (pm rerun at three corners) | 6.1 | 5.5 | 7.8 | 19.4 |
| fault replica_resistor_value (cp rerun at three corners) | 0.1 | 0.0 | 0.1 | 0.2 |
| fault ctrl_route_single_pass (flow rerun) | 27.2 | | | 27.2 |
| Sum | | | | 358.2 |

The sum is 358 minutes against the aim of 180, and the machine ran slow. The
lock deck took 8.0, 7.5 and 8.5 s of CPU per simulated ns at tt, ss and ff
with the sparse solver, against 5.5, 5.1 and 5.8 without it in the run of
db58144, whose sum was 203.5. At that earlier speed this run's work would have
been near 245 minutes. The table is the measured time, and no figure in it is
scaled. The vco bench (31 against 13 minutes) and the model bench (47 against
30) grew by more than the machine's speed, which is not analysed yet.

## 3. Cuts and costs

These changes went in with the run above.

| Change | Effect |
|---|---|
| loop bench first in signoff/mazclk.toml | the three lock runs start with the spec phase, which ended 0.2 min after the longest loop bench |
| crossings beside mazclk on two cores | its 1000 s run lies inside the spec phase of mazclk, where before it ran after it (8.5 CPU minutes then) |
| flow: routing on four threads, placement and the clock tree on one, stage reports and the GDS merge left out | the flow bench ran in 808 to 846 s of wall in separate runs against 1178 s before, with the same figures (doc/notes/flow-cpu.md) |
| `.option klu` on the lock deck alone | the same time points and vctrl within 2 nV over 15 to 20 ns at each corner, for 6 to 13% less CPU; KLU breaks .noise and stopped the ladder's DC deck, so no other deck takes it |
| detector deck into the real filter, with held copies in the loop bench | 3.8 CPU minutes in the loop bench (14 copies), about 1.5 in pm, model and noise (7 copies) |
| open-loop ring at the preset in the loop bench | 2 CPU minutes a corner |
| pm bench over every band and channel in reach | 1 to 3.5 CPU minutes a corner |

The next cuts are in the two tails. The loop bench's detector, open-loop ring,
compliance, pump and divider runs do not depend on its lock deck and can run
beside it on the cores that stand idle at the end of the spec phase, which
takes about 7 minutes off the longest loop bench. The logic bench's rerun can
run its cases on more cores at once, and the flow's rerun can route on more
threads where it runs alone.

## 4. Main job

`make sim` was not run again on a fresh clone after this run. After the CI
run, one line of the loop bench changed: the loop variable that builds the
charge-curve argument had the name of the ring offset and overwrote it, so
the CI run printed offset_ppm as 4e7 (the figure only; the models take
offset_settled_ppm, and no row reads offset_ppm). The renamed variable was
checked with a scratch copy of the loop bench at tt that takes the CI run's
lock.dat in place of its own lock deck.
