# CI time

The CPU time of every bench and of the faults' reruns is kept under 180
minutes, so that CI on a two-core machine finishes within about 100 minutes.
The table gives the CPU minutes of the CI run of `bash .ci/run` on a fresh
clone of commit fa8616a with an empty HOME on an eight-core machine with
nothing else running: exit 0, 2096 s of wall time, SIGNOFF OPEN for both
configurations (mazclk with 19 of 20 spec items and all four faults caught,
crossings with 1 of 2). Command benches print their own CPU seconds (cpu_s,
or one figure a case for the logic bench); for the decks, which print none,
the time from the run folder's first file to its log's last write is given,
which is the CPU time of a single-threaded run plus any wait for a core. The
faults' reruns ran four at a time.

| Bench | tt | ss | ff | Minutes |
|---|---|---|---|---|
| vco (deck, step by band, measured by `signoff sim`, not in a CI run) | 3.9 | 5.0 | 4.2 | 13.1 |
| cp (deck) | 0.0 | 0.0 | 0.0 | 0.1 |
| cp_mismatch (30 seeds, tt) | 0.8 | | | 0.8 |
| outbuf (deck) | 1.5 | 1.3 | 1.4 | 4.2 |
| pm | 2.0 | 2.3 | 2.7 | 7.0 |
| model | 8.5 | 9.2 | 7.6 | 25.4 |
| loop | 19.4 | 19.0 | 19.5 | 57.8 |
| noise (ss only, its row's corner) | | 3.6 | | 3.6 |
| logic (no corner) | 7.7 | | | 7.7 |
| flow (no corner) | 17.6 | | | 17.6 |
| crossings: cp at ss_passive_low, pm at ff_passive_high | | | | 2.5 |
| fault bandsearch_farther_neighbour (logic rerun) | 9.8 | | | 9.8 |
| fault filter_c1_decade (pm rerun at three corners) | 3.3 | 2.8 | 3.6 | 9.7 |
| fault replica_resistor_value (cp rerun at three corners) | 0.0 | 0.0 | 0.0 | 0.1 |
| fault ctrl_route_single_pass (flow rerun) | 14.3 | | | 14.3 |
| Sum | | | | 176 |

The previous CI run, of commit 8ad21cd, shared the machine with three other
jobs, and its decks' times held waiting for a core (the vco deck took 9.5,
15.1 and 9.2 minutes there against 4.3, 6.7 and 3.9 here). The margin to 180
minutes is small: the flow and its fault's rerun take a fifth of the sum, and
the next cut is the vco deck's step by band, once its retry path is mended
(vco-bench-step-by-band.md).

The noise bench runs at ss only, the one corner of its row, and the
crossings run in CI only where they bit (signoff/crossings.toml); the whole set
of crossings (bench/crossings.toml, about 65 minutes) runs outside CI, as do
the sweeps (`make sweep-channels`, about 50 minutes, and `make sweep-bands`,
about 33). The transistor loop is a third of the sum. Its lock run is 200 ns
at a 2.5 ps step, about 4.6 s of CPU per simulated ns (loop-cpu-time.md), and
the block runs before it take about 4 minutes a corner (band search, trim and
slope points of the ring, pump, detector charge deck, input capacitance, two
ring reads in the loop with the operating point recorded, compliance, divider
delay) and the behavioural run under a minute. The model bench's fit takes 5
to 6 minutes a corner (model-fit.md), then the behavioural cold lock and the
two relocks about 4.

Four design benches with no row (pfd, divider, cp_pulse and divider_write, in
`bench/design.toml`) are left out of CI, because they would add about 54
minutes (1.0, 6.2, 3.6 and 7.0 minutes a corner at tt).

## 1. Main job on a fresh clone

`make sim` was run on a fresh clone with an empty HOME after this CI run. Its
first run ran the loop at tt to the end and printed every figure, then stopped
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
