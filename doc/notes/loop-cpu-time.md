# CPU time of the transistor loop

The transistor loop holds about 470 BSIM-CMG devices (pfd 38, cp 141,
cpbias 19, vco 22 and its 12 band switches, outbuf 8, prescaler 39,
counters 157, and the kit inverters of the reference buffer and the
serializer load).

| Run | Maximum step | CPU time per simulated ns |
|---|---|---|
| first-edge run, all blocks on transistors, tt | 1 ps | 9.7 s |
| lock run, all blocks on transistors, tt | 2.5 ps | 5.35 s |
| lock run, all blocks on transistors, ff | 2.5 ps | 5.75 s |
| lock run, stand-in oscillator, tt | 2.5 ps | 3.84 s |

The divider dominates. Its bench alone took 134 s for 26 ns at a 1 ps step.
The lock run therefore steps at most 2.5 ps, which is 53 steps a cycle of the
ring at 7.5 GHz and keeps the 50 steps a cycle needed for frequency, and it
runs 200 ns (50 reference cycles), which holds the settling and the 25 cycles
over which lock is judged. A corner then takes about 19 minutes for the lock
run and 4 to 5 minutes for the block runs before it, so the full transistor
settling run fits in 30 minutes of one core at every corner, and the split
into a behavioural settling run and ten transistor cycles is not needed.

The whole of `.ci/run`, in a fresh clone with an empty HOME on an 8-core
machine, took 1157 s (19.3 minutes) of wall time, and 1455 s (24.3 minutes)
on the next run, made after the detector's start state changed. That covers
the Python set-up, the netlists, the tests and `signoff run` with the loop
bench at tt, ss and ff in parallel. The loop bench at one corner took 18 to
24 minutes of it.

The loop bench was rebuilt on bench/blocks.tcl with the band plates biased
(vco-off-plate-bias.md), 12 more plate devices and a 3-stage fdiv buffer. In
the CI run recorded in ci-time.md its lock run took 5.1 to 5.4 s of CPU per
simulated ns, and the whole bench 22 to 23 CPU minutes a corner, with the
block runs, the two reads of the ring in the loop (4 ns each at the lock run's
2.5 ps step) and the behavioural comparison.
