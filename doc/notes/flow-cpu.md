# Controller flow run time

The flow bench runs `flow/ctrl_flow.tcl`, which takes `mazclk_ctrl` through
the stock OpenROAD flow and then times the routed layout at each corner in an
OpenROAD session of its own. The stock flow is run as three make goals:
synthesis to the clock tree on one thread, routing on eight (four until
run 10), and the final report on one. The stock timing report after each stage and the GDS merge are
left out, and the two timing sessions run side by side. The layout, every file
that the bench reads and every printed figure are the same as those of the
stock flow at two threads. The bench took 29.3 CPU and 13.8 wall minutes
against 32.8 and 20.9 for the stock flow run just before it, and the rerun of
the planted fault 30.5 and 14.1 minutes against 32.0 and 21.2.

## 1. Flow steps

The times of each step are read from the Elapsed line that the stock flow
writes at the end of each step's log
(`build/flow/ctrl/logs/asap7/mazclk_ctrl/base`). The table below gives them
for the stock flow (run 9) and the changed flow (run 10), which ran one after
the other on the same sources. The last rows are the bench's own wall time and
`cpu_s` less the sum of the steps. They hold the two timing sessions, make,
the short OpenROAD start-up of each step and signoff.

| Stage | Steps | Stock wall (s) | Stock CPU (s) | Changed wall (s) | Changed CPU (s) |
|---|---|---|---|---|---|
| Synthesis | 1_1_yosys_canonicalize, 1_2_yosys, 1_synth | 36.7 | 36.6 | 34.2 | 34.4 |
| Floorplan | 2_1 to 2_4 | 76.4 | 78.0 | 69.7 | 69.3 |
| Placement | 3_1 to 3_5 | 145.9 | 165.5 | 124.7 | 123.7 |
| Clock tree | 4_1_cts | 44.8 | 51.1 | 34.7 | 34.7 |
| Global route | 5_1_grt | 154.6 | 262.2 | 76.7 | 216.0 |
| Detailed route | 5_2_route | 655.2 | 1234.6 | 366.9 | 1150.8 |
| Fill cells | 5_3_fillcell | 18.1 | 18.0 | 15.5 | 15.4 |
| Density fill (a copy on asap7) | 6_1_fill | 18.7 | 18.6 | 12.8 | 12.8 |
| Final report (extraction, IR drop, power, images) | 6_report | 34.9 | 40.8 | 44.0 | 43.9 |
| GDS merge | 6_1_merge | 5.4 | 5.3 | | |
| Timing sessions and the rest | | 61.4 | 58.3 | 48.0 | 58.1 |
| Bench | | 1251.9 | 1969.1 | 827.2 | 1759.2 |

The two timing sessions took 23.1 s of wall time and 22.9 s of CPU one after
the other, and 12.7 s of wall time side by side.

Detailed routing is two thirds of the CPU. Its pin access alone took 195 s of
CPU in run 10, and global routing had already run the same pin access (175 s).
The first two repair passes took 383 and 388 s, and the last two 116 and 32 s,
so the planted fault, which stops after the second pass, saves little. Every
OpenROAD step also starts by reading the 20 Liberty files of both corners,
which took 12 to 20 s of CPU a step as the machine's load changed (18.6 s in a
session that read nothing else, 17.4 s from uncompressed copies). The flow
opens 16 such sessions, so 190 to 320 s of every run is Liberty parsing.

## 2. Threads

The stock flow was run at 1, 2 and 4 threads (NUM_CORES). The table below
gives wall and CPU seconds (wall / CPU) of the stages that use threads. Run 2
ran on the controller RTL before the trim change (9a2031d), and runs 3 and 4
after it.

| Stage | 1 thread (run 2) | 2 threads (run 4) | 4 threads (run 3) |
|---|---|---|---|
| Placement | 152.6 / 151.5 | 143.5 / 165.6 | 156.4 / 215.4 |
| Clock tree | 46.4 / 46.2 | 37.2 / 44.4 | 46.4 / 54.2 |
| Global route | 227.8 / 227.2 | 143.3 / 252.8 | 93.4 / 234.4 |
| Detailed route | 1198.1 / 1191.0 | 599.8 / 1146.2 | 367.5 / 1182.4 |
| Final report | | 38.3 / 43.1 | 37.1 / 42.6 |
| Bench (min) | stopped at 30.0 | 19.6 / 31.1 | 15.2 / 32.3 |

Global and detailed routing scale well, and their CPU barely grows. Placement
and the clock tree gain no wall time and lose CPU. Run again step by step on
the same database, global placement took 45.8, 50.3 and 43.3 s of wall time
at one, two and four threads for 44.7, 62.4 and 61.3 s of CPU, and the clock
tree 35.6, 38.1 and 42.1 s for 35.5, 42.2 and 46.2 s.

The result does not depend on the thread count. The stock flow's log gives a
SHA-1 of every step's database. Runs 1 and 2 (2 and 1 threads) gave the same
databases up to and including detailed routing, after which run 2 was stopped,
and runs 3 and 4 (4 and 2 threads) the same databases at every step and the
same figures. The detailed router cleared 632, 45, 27 and 0 violations in its
four passes on the earlier RTL and 638, 52, 30 and 0 on the current one,
whatever the thread count. The step runs of placement and the clock tree gave
the same database at 1, 2 and 4 threads. Steps up to the clock tree therefore
run on one thread, global routing, detailed routing and fill cells on eight
(four until run 10), and the final report on one. Eight threads are the CI
machine's cores: the flow's fault rerun routes in the faults phase, where only
the logic and pm reruns share the machine, and in the spec phase the routing
threads take cores the other benches leave. Run 11 at eight threads gave the
figures of run 3; its databases were not compared step by step. The counts are fixed in `flow/ctrl_flow.tcl`
rather than taken from the machine. The router's passes are left as they are.

Note that on a machine with two cores the eight routing threads give no more
speed than two. One, two and four threads gave the same layout; eight gave the
same figures (run 11).

## 3. Cuts

Each cut below removes work whose output the bench does not read and no later
step needs. The table gives the saving measured.

| Cut | How | Saving |
|---|---|---|
| Stock timing report after floorplan, global placement, resizing, detailed placement, clock tree and global route | `SKIP_REPORT_METRICS=1` on the first two goals | 5.1, 0, 12.1, 12.3, 10.1 and 24.0 s of CPU, about 64 s |
| GDS merge in KLayout, the copy of the final SDC and the elapsed-time summary | the last goal is `6_report.log` instead of the default goal | 5 to 7 s |
| Timing sessions one after the other | side by side | 10 s of wall time |
| Placement and clock tree on two threads | one thread | 20 to 30 s of CPU |

The report savings were measured by running each step twice on a copy of a
finished run, at one thread, with and without its report. Each pair wrote the
same database. The final report keeps its report, since the bench reads the WC
power from `6_finish.rpt`, and klayout is no longer needed on the path.

The cuts were proved on two pairs of whole runs, runs 4 and 5 and runs 9 and
10, each a stock run at two threads and a changed run on the same sources. In
both pairs the following were the same:

- the SHA-1 of every step's database, from `1_synth` to `6_1_fill`
- `6_final.odb`, `6_final.def` and `6_final.v`, byte for byte
- `6_final.spef`, apart from its date line
- `6_finish.rpt`, the source of power_uw
- `timing_WC.rpt` and `timing_BC.rpt`
- the printed figures, listed in the table below

| Figure | Stock (runs 4, 9) | Changed (runs 5, 10) |
|---|---|---|
| route_violations | 0 | 0 |
| slack_slow_ps | 47.541 | 47.541 |
| slack_fast_ps | 27.198 | 27.198 |
| area_um2 | 459.94 | 459.94 |
| power_uw | 312 | 312 |
| cells | 4252 | 4252 |

Some work was kept. The final report draws its layout images (about 5 s) after
the power report in the same session, and can only skip them if that session
is ended early through a hook. The IR-drop analysis is a check of the supply
grid and stays. The macro placement step (no macros) and density fill (a copy
on asap7) cost 12 to 20 s each, all of it Liberty reading, but later steps
read their databases and only an edit of the stock flow could drop them. The
same holds for the pin access of global routing. Fill cells are part of the
layout.

## 4. Planted fault

`tests/faults/ctrl_route_single_pass.patch` applies unchanged, since it edits
only `flow/ctrl.mk`. It was applied with `patch -p1` to copies of the work
tree under /tmp, one with the changed flow (run 6) and one with the stock flow
(run 7), and the flow bench was run in each through `signoff sim`. The table
below gives the results.

| | Stock flow (run 7) | Changed flow (run 6) |
|---|---|---|
| route_violations | 52 | 52 |
| slack_slow_ps | 47.541 | 47.541 |
| slack_fast_ps | 27.165 | 27.165 |
| flow_violations | missed | missed |
| flow_slack_slow, flow_slack_fast | met | met |
| CPU (min) | 32.0 | 30.5 |
| Wall (min) | 21.2 | 14.1 |

Both runs gave the same database at every step, so the fault is still caught
and with the same count.

## 5. Runs

Every run is listed in the table below. Each was `signoff sim
signoff/mazclk.toml flow` with a run folder of its own under build/work, alone among flow runs
but beside other jobs on the eight-core machine, whose load average is given
as read at the start and end (for run 1, at the start and during routing). CPU
is the bench's `cpu_s` and wall the time of the whole command.

| N | Tree and sources | Flow | Result | CPU (min) | Wall (min) | Load |
|---|---|---|---|---|---|---|
| 1 | work tree, 801a8e8 | stock, 2 threads | 0, 51.711, 23.338, 446.35, 326, 4151 | 36.2 | 25.3 | 1.9 to 7.7 |
| 2 | work tree, 801a8e8 | stock, 1 thread | stopped by signoff's 30-minute time-out in the fill-cell step | | 30.0 | 5.6 to 3.8 |
| 3 | work tree, 9a2031d | stock, 4 threads | 0, 47.541, 27.198, 459.94, 312, 4252 | 32.3 | 15.2 | 1.8 to 3.2 |
| 4 | work tree, 9a2031d | stock, 2 threads | as run 3 | 31.1 | 19.6 | 3.1 to 1.2 |
| 5 | work tree, 9a2031d | changed | as run 3 | 29.6 | 13.5 | 0.4 to 1.7 |
| 6 | copy with the fault | changed | 52, 47.541, 27.165, 459.94, 312, 4252 | 30.5 | 14.1 | 0.4 to 1.5 |
| 7 | copy with the fault | stock, 2 threads | as run 6 | 32.0 | 21.2 | 1.2 to 11.3 |
| 8 | copy | stock, 2 threads | ended by a signal from outside during placement | | 4.4 | 10.1 to 11.2 |
| 9 | copy | stock, 2 threads | as run 3 | 32.8 | 20.9 | 8.5 to 5.7 |
| 10 | work tree, b43c1d2 | changed | as run 3 | 29.3 | 13.8 | 3.2 to 6.3 |
| 11 | work tree, after b43c1d2 | changed, routing on eight threads | as run 3 | 24.4 | 10.9 | a loop bench (two runs) and a model bench beside it |

The results list route_violations, slack_slow_ps, slack_fast_ps, area_um2,
power_uw and cells. The copies hold the sources of run 5.

## 6. What was run and what was not

Run 11 ran through `signoff sim signoff/mazclk.toml flow`. The runs of section 5, the step runs of sections 2 and 3 and the two timing
sessions alone were run. CI (`.ci/run`), `signoff run` and signoff's own rerun
of the fault were not run, and no other bench was.

The CPU figures are 70 to 90% above the 17.4 and 16.3 minutes of the last CI
run (ci-time.md), because other jobs loaded this machine and the RTL has grown
from 4151 to 4252 cells. No figure is scaled. The stock flow at two threads
took 25.3 minutes of wall time at a load of about 8 (run 1), close to the
30-minute time-out that stopped run 2. The changed flow leaves about half of
that time-out free.

`doc/notes/ctrl-flow.md` still gives NUM_CORES as 2 and describes the GDS
merge.
