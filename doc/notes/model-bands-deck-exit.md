# The ring's bands deck at ss exited with 1 after a complete run

## Symptom

In the CI run of commit ed8b1f2 the model bench at ss stopped in its fit's
bands deck (all sixteen bands, three points each, one transient a band):
"ngspice bands failed (child process exited abnormally)". The log showed, for
the band of code 15, "Timestep too small; time = 1.7598e-08, timestep =
2.5e-24: trouble with node vband0#branch" and "tran simulation(s) aborted",
then all three points of the band measured, `@ deck_complete = 1`, and
between them "Error: incomplete or empty netlist or no .plot, .print, or
.fourier lines in batch mode; no simulations run!".

## Cause

The transient of code 15 reached its stop time: the last step before it was
left 2.5e-24 s short, and ngspice aborted that sliver of a step. The deck's
own check (time reached against the stop, rerun with a 1 ps step or fail when
short) found the run complete, and every point's two windows agreed
(spread 1e-6 or less). But the deck's control script ended without `quit`,
so ngspice went on to its batch run of the netlist. After an aborted
analysis it finds no finished run, prints the error above and exits with 1.

Run by hand on the deck of that CI run (`ngspice -b bands.sp` with the
project's start-up file, 2026-12-22):

| Change to the deck | Where ngspice aborted | Exit |
|---|---|---|
| none | 1.7598e-08 s, the stop | 1 |
| last point of the vctrl ramp 100 ps past the stop | 1.7598e-08 s, the stop | 1 |
| transient run 1 ps past the stop, ramp as before | 1.7598e-08 s, the ramp's last point | 1 |
| `quit` after the last line of the control script | 1.7598e-08 s, the stop | 0 |

Any breakpoint at that time met the same sliver, so moving the stop only
moves the accident. Every figure of the band was the same in all four runs
(code 15: 3.14608, 2.92698 and 2.63285 GHz at 0.20, 0.325 and 0.45 V).

## Fix

The ring deck (blocks::ring_body in bench/blocks.tcl) ends its control
script with `quit`, after `deck_complete`. Its checks stand: every error
line other than the step too small and the aborted transient fails the deck,
each transient must reach its stop (or is run again with a 1 ps step, then
fails), and each point's two windows must agree. The other decks keep their
exit status as before.

## Result

`signoff sim signoff/mazclk.toml model --corner ss` afterwards (2026-12-22,
behavioural loop on its fit from schematic block runs): the bands deck ran
through, relock 729 ns (limit 1000 ns) and cold lock 2.77 us (stretch limit
3 us), lock on band 2 with trim 14 at 0.337 V; the bench took 564 s of CPU
(bands deck 198 s).
