# Progress of the main job

`make sim` runs the loop bench at one corner, whose transistor lock deck
takes about half an hour with nothing to print. flow/progress.tcl runs the
bench and prints a progress line every half minute of wall time: the block
runs before the lock deck, then the lock deck.

The line was meant to give the lock deck's simulated time against its stop
time, read from the "Reference value" lines that ngspice prints about four
times a second during a transient. A `make sim` at tt on this machine showed
that none reach lock.log, for two reasons found in turn.

| Cause | Check | Outcome |
|---|---|---|
| ngspice's output to a pipe or file is block buffered, and a transient prints its progress with carriage returns only | a 4 us RC transient by hand, `ngspice -b` with and without `stdbuf -o0` | with `stdbuf -o0` the lines reach the file as printed |
| signoff's start-up file for ngspice (`SPICE_USERINIT_DIR`) sets `norefvalue` | the same transient with `set norefvalue` then `unset norefvalue`, and with `set norefvalue=0` | no line in either case: ngspice keeps the setting once it is set |
| a stop and resume of the transient at each fiftieth of its stop time, with an echo between | 4 ns of the vco ring, with and without three stops | the 25th edge moved by 7 fs and the run took 1627 points instead of 1618, so the figures would change |
| a stop after a count of time points (`stop after N`, forty of them set before the run), which adds no breakpoint in time, with an echo and a resume at each | 20 ns of a three-stage ring of behavioural inverters with a pulsed kick, with and without the stops | the same 20242 time points at the same times, but the node voltages differ by up to 0.12 mV from the first stop on and the 100th edge moved by 1 fs: a resume restarts the integration's history, so the figures would change |

The deck and signoff's start-up file are therefore left as they are. The
progress line gives the lock deck's CPU minutes, read from the ngspice
process that runs lock.sp, and reads the simulated time only where ngspice
prints it. A `make sim` at tt, stopped after 3.5 minutes, printed

```
progress: 2.0 min, lock deck of 200 ns running, 0.7 min of CPU so far
progress: 3.5 min, lock deck of 200 ns running, 2.2 min of CPU so far
```

The lock deck ran at 7.7 to 9.7 s of CPU a simulated ns in the last CI runs
(doc/notes/ci-time.md), so 200 ns take 26 to 32 CPU minutes. The simulated
time stays in `signoff/pending` (make_sim_progress_ns).

A whole `make sim` on a fresh clone of commit 3515880 with an empty HOME
printed the line every half minute from set-up to the end of the lock deck
and exited with 0 after 893 s (doc/notes/ci-time.md section 7).
