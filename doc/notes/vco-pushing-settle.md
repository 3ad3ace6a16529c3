# vco bench: settling of the supply pushing run

The vco bench (bench/vco.sp) reads supply pushing at the band that the band
search picks for 7.5 GHz, with vctrl at 0.325 V. One transient starts from uic
with the supply 10 mV below vdd and steps it to 10 mV above vdd. Each level is
read in two adjacent windows of the same number of periods, and the two must
agree within the tolerance of the deck (0.02%). The windows of the lower level
open a wait after the start, and those of the upper level the same wait after
the supply step. The wait starts at the value that the band loop passed with
(3 ns at tt and ff, 6 ns at ss).

A level whose windows disagree is now run again with the wait doubled, at most
twice, as a band is. A third disagreement still ends the run with an Error
line and exit 1. The tolerance, the windows, the 1 ps step and the check that
each transient reached its stop time are unchanged. The line that reports the
figure now also gives the worst window difference and the wait that passed.

## 1. Failure

At tt, 0.70 V and 105 °C (`signoff sim signoff/mazclk.toml vco --corner tt
--at temp=105`) every band passed within 0.018% after 3 ns, and the band
search picked code 6. The pushing run then stopped with "supply pushing level
0 not settled, windows differ by 0.00022681 (limit 0.0002)". The windows at
the lower supply differed by 227 ppm against 200 ppm, and no figure of the
bench was reported.

## 2. Cause

The lower level is the one reading at 0.325 V that directly follows a uic
start, so it sees the whole settling of the off band plates. In the band
loop the 0.325 V point of code 6 is read about 6.2 ns after the start. The
wait of 3 ns is not long enough at 105 °C, and its margin at 25 °C is small.

This was measured in scratch decks built from the header of the failing run,
with the bench loads (one-off runs that no bench repeats). Code 6 ran at
0.325 V from uic with the supply at 0.69 V for 12 ns, then at 0.71 V for
12 ns, at a 1 ps step. Windows of 3 periods were read as the bench reads them
(the bench takes 3 from the period of code 15). The table gives the difference
of the two windows at the lower level, and the error of the second window
against the frequency settled after 9 ns, for each wait after the start.

| Wait (ns) | Windows differ, 105 °C (ppm) | Second window below settled, 105 °C (ppm) | Windows differ, 25 °C (ppm) |
|---|---|---|---|
| 2.0 | 808 | 1110 | 643 |
| 2.5 | 400 | 522 | 369 |
| 3.0 | 226 | 296 | 180 |
| 3.5 | 101 | 145 | 87 |
| 4.0 | 51 | 69 | 43 |
| 5.0 | 14 | 19 | 12 |
| 6.0 | 4 | 6 | 5 |

The error falls by about half every 0.5 ns, a time constant near 0.7 ns. Up
to 5 ns, the difference at 105 °C is 1.1 to 1.3 times that at 25 °C. The 3 ns
row reproduces the failure (226.8 ppm in the bench). At code 6 the off plates
are those of bits 0 and 3. The bit 3 plate carries 8 units of capacitance on
the same one-fin bias device as the others, so it settles last. It averaged
0.518 V over three periods at 3 ns against 0.524 V once settled, while vring
was within 0.1 mV of its final 0.5506 V. The settled frequency at 0.69 V was
7.0915 GHz.

The upper level does not need the fix. After the 20 mV step the plates are
already biased and only follow vring (16 mV higher). Its windows differed by
35 ppm at 1 ns and 3 ppm at 3 ns after the step at 105 °C (24 and 5 ppm at
25 °C).

At the normal tt corner the bench picks code 7, and its lower level read
172 ppm at 3 ns before the fix. That is within the tolerance, but only just.

## 3. Fix

The pushing transient and its reading are placed in a loop. When either level
disagrees, wait[0] is doubled and the transient is run again with longer
holds, so both levels get the longer wait. The retry is written as an `if`
with a `break` out of the reading loop, because a `continue` inside an `if`
restarts the outermost `while` in ngspice-45. The step retry inside the loop
is the one the deck already had. Every meas result is set to -1 before its
meas, so a failed meas cannot pass on an older value.

The retry was chosen over starting the lower level from the settled plates
of the band loop, because it follows the band loop and only costs a second
transient where the first disagrees.

Two scratch copies of the deck, with the band loop replaced by the band
frequencies of the failing run, proved both paths at tt and 105 °C. The copy
as built read 227 ppm at 3 ns, passed at 6 ns and gave 17.5699 MHz/mV, in
64 s of CPU for both pushing transients. A copy with the tolerance cut to
1e-7 ran at 3, 6 and 12 ns, printed the Error line and exited 1.

## 4. Results

Every run below is `signoff sim signoff/mazclk.toml vco` on the schematic,
one condition a run, with its own `--out` folder under build/work/. The
before runs used the deck of commit f348e83 and the after runs the fixed deck,
on the same netlists. The ff corner is 0.735 V and 0 °C, so the ff run also
stands for ff at 0 °C with vdd 0.735. The table gives the figures of each run.

| Condition | Deck | band_high_ghz | band_low_ghz | overlap_min | fine_min_pct | pushing_mhz_per_mv | Code | Pushing windows (ppm) | Pushing wait (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 105 °C | before | stopped | stopped | stopped | stopped | stopped | 6 | 227 | 3 |
| tt, 0.70 V, 105 °C | after | 11.0108 | 4.00994 | 0.502489 | 10.8832 | 17.5699 | 6 | 25 | 6 |
| tt, 0.70 V, 25 °C | before | 12.2507 | 4.2139 | 0.602063 | 13.7839 | 20.7121 | 7 | 172 | 3 |
| tt, 0.70 V, 25 °C | after | 12.2507 | 4.2139 | 0.602063 | 13.7839 | 20.7121 | 7 | 172 | 3 |
| ss, 0.665 V, 105 °C | before | 8.99805 | 2.62757 | 0.519329 | 12.5392 | 19.3161 | 2 | 55 | 6 |
| ss, 0.665 V, 105 °C | after | 8.99805 | 2.62757 | 0.519329 | 12.5392 | 19.3161 | 2 | 55 | 6 |
| ff, 0.735 V, 0 °C | before | 15.1151 | 6.52795 | 0.646563 | 12.766 | 17.9046 | 14 | 2 | 3 |
| ff, 0.735 V, 0 °C | after | 15.1151 | 6.52795 | 0.646563 | 12.766 | 17.9046 | 14 | 2 | 3 |
| ff, 0.735 V, 105 °C | before | 12.9764 | 5.9609 | 0.518583 | 9.28101 | 15.0151 | 11 | 5 | 3 |
| ff, 0.735 V, 105 °C | after | 12.9764 | 5.9609 | 0.518583 | 9.28101 | 15.0151 | 11 | 5 | 3 |

The before runs do not print the pushing window difference, so it was worked
out from their last meas results. The failing run printed its band lines
before it stopped, and they equal those of the run after the fix. Every
transient reached its stop time at its first step. The only band run again
was code 0 at ss, whose windows at 0.20 V differed by 535 ppm after 3 ns, in
the runs before and after alike. Where the first pushing wait passes, the
fixed deck gives the same figures as before.

The rows band_low, band_high and band_overlap are met at every condition
above. The tt, ss and ff corners at other supplies or temperatures than those
in the table (for example tt at 0.665 V or 0.735 V, or ss at 0 °C) were not
run, and neither was the layout.

## 5. CPU time

The CPU time of each run, in minutes, is given below. It is the user and
system time of the whole `signoff sim` command, taken by `time`. Other jobs
shared the machine, and the same deck has varied by up to 40% from one run
to the next, so the small differences between the columns are noise.

| Condition | Before | After |
|---|---|---|
| tt, 0.70 V, 105 °C | 5.36 (stopped) | 5.76 |
| tt, 0.70 V, 25 °C | 5.61 | 5.26 |
| ss, 0.665 V, 105 °C | 7.23 | 6.90 |
| ff, 0.735 V, 0 °C | 6.18 | 5.46 |
| ff, 0.735 V, 105 °C | 5.77 | 4.99 |

The retry at tt and 105 °C adds one pushing transient of about 17 ns at 1 ps.
No other condition runs it.
