# CI time

The CPU time of every bench and of the faults' reruns is kept under 180
minutes, so that CI on a two-core machine finishes within about 100 minutes.
The table gives the CPU minutes of the CI run of `bash .ci/run` on a fresh
clone with an empty HOME on an eight-core machine (wall time 1872 s, SIGNOFF
OPEN, exit 0). After the bench libraries' CPU-time procedure was made one
(bench/cpu.tcl), `.ci/run` was run again on a fresh clone with an empty HOME:
exit 0, 1557 s of wall time, SIGNOFF OPEN with the same 15 of 20 spec items
and both faults caught, and every figure of values.csv equal to the first
run's. Command benches print their own CPU seconds (cpu_s, or one
figure a case for the logic bench); for the decks, which print none, the time
from the run folder's first file to its log's last write is given, which is
the CPU time of a single-threaded run plus any wait for a core.

| Bench | tt | ss | ff | Minutes |
|---|---|---|---|---|
| vco (deck) | 5.5 | 9.0 | 5.3 | 19.8 |
| cp (deck) | 0.1 | 0.0 | 0.1 | 0.1 |
| cp_mismatch (30 seeds, tt) | 1.3 | | | 1.3 |
| outbuf (deck) | 1.7 | 1.5 | 1.5 | 4.7 |
| pm | 2.6 | 3.1 | 3.6 | 9.3 |
| model | 10.8 | 11.2 | 10.1 | 32.1 |
| loop | 22.2 | 22.3 | 23.1 | 67.7 |
| logic (no corner) | 8.5 | | | 8.5 |
| fault bandsearch_farther_neighbour (logic rerun) | 9.9 | | | 9.9 |
| fault filter_c1_decade (pm rerun at three corners) | 3.4 | 3.3 | 3.5 | 10.2 |
| Sum | | | | 164 |

The transistor loop is two fifths of the sum. Its lock run is 200 ns at a
2.5 ps step, 5.4 s of CPU per simulated ns (loop-cpu-time.md), and the block
runs before it take about 4 minutes a corner (band search, trim and slope
points of the ring, pump, detector charge deck, input capacitance, two ring
reads in the loop, compliance, divider delay) and the behavioural run under a
minute. The model bench's fit takes 5 to 6 minutes a corner
(model-fit.md), then the behavioural cold lock and the two relocks about 4.

Three design benches with no row (pfd, divider, cp_pulse, in
`bench/design.toml`) were taken out of the CI configuration, because they
would have added about 33 minutes (1.0, 6.2 and 3.6 minutes a corner at tt).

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
