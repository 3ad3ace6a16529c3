# CI time

The CPU time of every bench and of the faults' reruns is meant to stay under
180 minutes, so that CI on a two-core machine finishes within about 100
minutes. The table gives the CPU minutes of the CI run of `bash .ci/run` on a
fresh clone of commit db58144 with an empty HOME on an eight-core machine with
nothing else running: exit 0, 2337 s of wall time, SIGNOFF PASS for crossings
and SIGNOFF OPEN for mazclk (19 of 20 spec items, all four faults caught).
Command benches print their own CPU seconds (cpu_s, or cpu_logic_s for the
logic bench); for the decks and for cp_mismatch, which print none, the time
from the run folder's first file to its last write is given, which is the
CPU time of a single-threaded run plus any wait for a core. The faults'
reruns ran four at a time.

| Bench | tt | ss | ff | Minutes |
|---|---|---|---|---|
| vco (deck, step by band) | 3.8 | 4.6 | 4.3 | 12.7 |
| cp (deck) | 0.1 | 0.0 | 0.1 | 0.1 |
| cp_mismatch (30 seeds, tt) | 1.5 | | | 1.5 |
| outbuf (deck) | 1.7 | 1.7 | 1.3 | 4.7 |
| pm | 2.5 | 2.3 | 3.6 | 8.4 |
| model | 10.3 | 10.3 | 9.6 | 30.3 |
| loop | 23.3 | 22.6 | 24.3 | 70.1 |
| noise (ss only, its row's corner) | | 4.9 | | 4.9 |
| logic (no corner) | 8.6 | | | 8.6 |
| flow (no corner) | 17.4 | | | 17.4 |
| crossings: cp at ss_passive_low, outbuf and pm at ss_cold and ff_passive_high | | | | 8.5 |
| fault bandsearch_farther_neighbour (logic rerun) | 9.8 | | | 9.8 |
| fault filter_c1_decade (pm rerun at three corners) | 3.4 | 3.4 | 3.3 | 10.0 |
| fault replica_resistor_value (cp rerun at three corners) | 0.0 | 0.0 | 0.1 | 0.1 |
| fault ctrl_route_single_pass (flow rerun) | 16.3 | | | 16.3 |
| Sum | | | | 203.5 |

The sum is 23.5 minutes over the aim. The crossings added 6 minutes since
the previous recorded run (fa8616a, 176 minutes), with the pm bench at ss_cold
and the outbuf bench at both crossings, and the vco bench saved about 2. The
rest is slower runs of the same work: every run of the loop bench at tt took
more CPU than in the run of fa8616a, from 15% more (the lock run) to more
than twice (the shortest block runs), including a run whose circuit barely
changed (section 2), while the flow, which is not ngspice, took the same.

## 2. Machine speed

The loop bench's detector deck is the same circuit in both runs except for
the pump's trim arrays, which carry the same current. In the CI run of
fa8616a it took 41.6 s of CPU at tt, and in this run 70.6 s. After this run,
on the idle machine, the deck of fa8616a (taken from that run's folder)
took 54.4 s alone and 55.8 s beside the deck of this run, which took 57.9 s.
So the machine ran the same ngspice work about 30% slower around this run
than in the run of fa8616a, the circuit changes cost about 4%, and the
load of CI added the rest. The noise bench at tt and ff, run alone after CI,
took 4.3 minutes a corner, against 3.6 at ss in the earlier CI run. The
lock run took 5.5, 5.1 and 5.8 s of CPU per simulated ns at tt, ss and ff
here, against 4.8, 4.2 and 4.9 in the run of fa8616a and 5.1 to 5.4 in the
CI run before the crossings (loop-cpu-time.md), so the run of fa8616a was
the fast one. The table is the measured time, and no figure in it is
scaled.

## 3. What to cut

At the speed of the run of fa8616a the sum would lie near the aim, but that
run was fast and a CI machine can be as slow as this one, so about 30
minutes of work are still to be cut. The largest items
are the transistor loop (a third of the sum: a 200 ns lock run at a 2.5 ps
step, about 5.5 s of CPU per simulated ns here, and about 4 minutes a corner
of block runs before it), the flow and its fault's rerun (a sixth, of which
the detailed router takes more than half), and the model bench's fit (5 to 6
minutes a corner, then the cold lock and two relocks). The noise bench runs
at ss only, the one corner of its row, and the crossings run in CI only where
they bit. The whole set of crossings (bench/crossings.toml, about 65 minutes)
runs outside CI, as do the sweeps (50 to 58 and 33 to 38 minutes) and four
design benches with no row (pfd, divider, cp_pulse and divider_write in
`bench/design.toml`, about 54 minutes at tt).

One cut that keeps every figure was measured: the first 20 ns of the loop
bench's lock deck at tt (an earlier run's deck, in build/work/klu) took 75.3 s
of CPU with `.option klu` against 86.6 s with the default solver, run side by
side, with the same 8063 time points and vctrl equal within 0.1 µV at the
end. That is 13% of the lock run, about 7 minutes over the three corners, and
more if the block runs gain as much. The noise bench fails on KLU (its
`.noise` runs), so the option would go into the transient decks and not into
signoff's header. Tried through the header on a scratch clone, the first
DC deck of the pm and loop benches (the calibration ladder) failed at tt on
KLU's "singular matrix" warning at a pump device node, which the bench
library treats as an error, so KLU needs its own check deck by deck. It is
not applied yet.

## 4. Main job on a fresh clone

`make sim` was run on a fresh clone with an empty HOME after an earlier CI
run, before the crossings were mended. Its first run ran the loop at tt to the end and printed every figure, then stopped
with exit 2, because the delivery step looked for a deck's `run.log` where a
command bench leaves `command.log`, so the plot was not copied (review finding
L6 again). flow/deliver.tcl now reads either log. The run after the fix is
recorded below.

On a fresh clone of the fixed sources with an empty HOME, `make sim` set up the
Python environment, built the netlists and the Verilog-A models, ran the loop
bench at tt (1235 s of CPU) and exited 0. It printed every figure of the run
(lock 3.24 ps, static phase error 2.41 ps, spur -70.3 dBc, power 1.27 mW,
model agreement 25.8%, the same as the CI run), listed model_agreement as the
row missed at tt, and copied doc/plots/lock_tt.png. `make model CORNER=ss` on
another fresh clone exited 0, printed coldlock_us 2.633 and relock_ns 605,
said that every row of the model bench was met at ss, and copied
doc/plots/cold_lock_ss.png (607 s of CPU).

After the CI run of db58144, `make sim` on a fresh clone of the documents'
commit with an empty HOME ran the loop bench at tt alone, printed the same
figures as CI (lock 3.00 ps, static phase error 2.16 ps, spur -69.8 dBc,
power 1.25 mW, model agreement 18.8%, every row of the bench met at tt),
copied doc/plots/lock_tt.png and exited 0 (1261 s of CPU, against 1396 s in CI). `make model` was
not run again.
