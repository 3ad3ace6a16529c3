# vco bench: step by band

The vco bench (bench/vco.sp) steps each band at 80 steps in its shortest
period or 1 ps, whichever is longer. The shortest period of band k is taken as
the period of band k-1 at 0.20 V, which is the period bound of the deck over
1.3. Code 0 has no band above it and keeps 1 ps, and the supply pushing run
keeps 1 ps as well. The step is 1.02 to 2.33 ps at tt, 1.39 to 3.77 ps at ss,
and 1 to 1.54 ps at ff (codes 1 to 5 stay at 1 ps there). A transient that
stops before its stop time is run again at half the step, at most twice. If
the last run also stops short, the deck prints an Error line and exits 1.

## 1. Retry path

The first step by band (commit f99ed61, 50 steps a period) ran at tt and ff,
but at ss the transient of code 13 stopped with "Timestep too small" on node
vctrl, and the deck ran the same transient again until signoff's 30-minute
time-out. It was reverted in fa8616a.

The cause was the `continue` of the retry, not the plot in which its `let`
lines ran. In ngspice-45 a `continue` inside an `if` block resumes the
outermost `while`, not the innermost one. The `if` block passes the continue
upwards as though it were a label, so the loop around it does not take it
(doblock in src/frontend/control.c of ngspice). The retry's `continue`
therefore restarted the band loop, which set the step and the retry flag back
to their first values. A `break` inside an `if` leaves the innermost loop as
expected. The deck's retry is now an `if` and `else` with no `continue`.

Small decks of an RC circuit and a one-band copy of the bench were run in
ngspice-45 to settle how values survive a change of plot. Their results are
listed below.

| Case | Result |
|---|---|
| `let v[0] = x` or `let v = x` while a transient's plot is current, v made in const before | const.v is changed |
| `let v = x` while a transient's plot is current, v not made before | v is made in that plot and lost at `destroy all` |
| `let const.v = x`, v not made before | nothing is made, and no error is printed until v is read |
| `set v = x` | survives every plot, read as `$v` (`$&` reads vectors only) |
| `continue` in an `if` in a `while` inside other `while` loops (two and three deep) | resumes the outermost `while` |
| `break` in an `if` in a `while` inside another `while` | leaves the inner `while` |

Every vector that the loops keep is therefore made in const before the first
transient, as the deck already did. The earlier reading of this failure, that
the `let` lines left the loop's vectors unchanged, was wrong.

## 2. Proof of the retry

The retry was forced in scratch copies of the deck (made by
build/work/vcostep/make_forced.py and make_forced_push.py). These were one-off
runs that the repository does not repeat. The band copies start at code 13 at
ss, from the code 12 bound and the 6 and 3 ns waits of the 1 ps run, with the
50-step rule of f99ed61, which gives a step of 5.33 ps. The pushing copies
start from the tt bands of the 1 ps run and cut their transient at half its
stop time. The results of the four cases follow.

| Case | Runs | End |
|---|---|---|
| code 13 at ss, retry as built | 5.33 ps stopped at 3.24 ns (Timestep too small, node vctrl), then 2.66 ps ran to 23.57 ns | 3.52849, 3.27514, 2.93802 GHz (1 ps: 3.52934, 3.27579, 2.93850), exit 0, 16.3 s of CPU |
| code 13 at ss, retry with the step kept | three runs at 5.33 ps, each stopped at 3.24 ns | Error line, exit 1, 5.7 s of CPU |
| pushing at tt, first run cut | 1 ps cut, then 0.5 ps ran to the stop | 20.7251 MHz/mV, exit 0 |
| pushing at tt, every run cut | 1, 0.5 and 0.25 ps, each cut | Error line, exit 1 |

No transient stopped short in the runs of section 3, nor at ss_cold and
ff_passive_high (`signoff sim bench/crossings.toml vco --corner
ss_cold,ff_passive_high -j 2`).

## 3. Accuracy against the 1 ps step

A coarser step lowers the ring frequency by about 2.9/n² at n steps a period
(fitted to the tt run of f99ed61 against 1 ps). Code 0 at 1 ps has 82 steps a
period at tt, 111 at ss and 66 at ff. The overlap is the difference of two
neighbouring bands, about 8% of the frequency, so a difference of error
between code 0 at 1 ps and code 1 at a coarser step is magnified about twelve
times. At 50 steps the overlap at tt moved -0.79%. At 80 steps the fit gave
less than 0.05% at every corner. The supply pushing run moved -0.11% at tt
when it followed the band step, so it stays at 1 ps.

The table compares the rows of `signoff sim signoff/mazclk.toml vco --corner
tt,ss,ff -j 2` (schematic) with those of the CI run of fa8616a at 1 ps
(schematic). Both used the same netlists, with build/netlist/outbuf.spice of
md5 a77ce854c71ba4b8520f1b6fdcec357b.

| Row | tt, 1 ps | tt | ss, 1 ps | ss | ff, 1 ps | ff |
|---|---|---|---|---|---|---|
| band_high_ghz | 12.252 | 12.252 | 8.99885 | 8.99885 | 15.1156 | 15.1156 |
| band_low_ghz | 4.21408 | 4.21319 (-0.021%) | 2.62767 | 2.62695 (-0.027%) | 6.52827 | 6.52720 (-0.016%) |
| overlap_min | 0.602200 | 0.602032 (-0.028%) | 0.519683 | 0.519334 (-0.067%) | 0.646535 | 0.646535 |
| fine_min_pct | 13.7918 | 13.7918 | 12.5518 | 12.5518 | 12.7722 | 12.7722 |
| pushing_mhz_per_mv | 20.720 | 20.719 (-0.005%) | 19.3265 | 19.3412 (+0.076%) | 17.9031 | 17.9031 |

The 48 band frequencies are within 0.035%, 0.040% and 0.026% of the 1 ps run
at tt, ss and ff. The pushing run keeps 1 ps, but the length of its holds
follows the bound of code 15, which moved slightly, so its time points differ.
Its figure is a difference of about 0.4 GHz read over a few periods, and it
moved 0.076% at ss.

The output buffer was reworked while these runs were made (AC-coupled input,
commit be71c71, build/netlist/outbuf.spice of md5
17e8777b421b17d65f6ce8fc538f4360). The check was repeated on it with the same
`signoff sim` command, against the 1 ps deck of fa8616a run on the same
netlists in scratch copies of the run folder (one-off runs). The table gives
the rows on the reworked buffer.

| Row | tt, 1 ps | tt | ss, 1 ps | ss | ff, 1 ps | ff |
|---|---|---|---|---|---|---|
| band_high_ghz | 12.2507 | 12.2507 | 8.99805 | 8.99805 | 15.1151 | 15.1151 |
| band_low_ghz | 4.21483 | 4.21390 (-0.022%) | 2.62829 | 2.62757 (-0.027%) | 6.52912 | 6.52795 (-0.018%) |
| overlap_min | 0.602189 | 0.602063 (-0.021%) | 0.519472 | 0.519329 (-0.028%) | 0.646563 | 0.646563 |
| fine_min_pct | 13.7839 | 13.7839 | 12.5392 | 12.5392 | 12.7660 | 12.7660 |
| pushing_mhz_per_mv | 20.7130 | 20.7121 (-0.004%) | 19.3161 | 19.3161 | 17.9054 | 17.9046 (-0.004%) |

The 48 band frequencies are again within 0.035%, 0.040% and 0.026%. The
reworked buffer moved the 1 ps rows by at most 0.10% (fine_min_pct at ss).

## 4. CPU time

The CPU time of each corner is given below in minutes. The first two rows come
from the deck at 1 ps (as in fa8616a) and the deck by band run side by side at
each corner, in scratch copies of signoff's run folder timed by /usr/bin/time
(build/work/vcostep/pairs.sh, one-off runs), so both met the same load from
the other jobs on the machine. Their rows equal those of the first table of
section 3. The third and fourth rows are the `signoff sim` runs of section 3,
timed from the first file of each corner's folder to the last write of its
log. They took 669.6 s and 787.8 s of CPU in all, which match their sums. The
vco row of ci-time.md takes the fourth row, the run on the committed buffer.

| Run | tt | ss | ff | Sum |
|---|---|---|---|---|
| 1 ps, side by side | 3.62 | 8.29 | 4.62 | 16.5 |
| by band, side by side | 2.78 | 4.44 | 4.26 | 11.5 |
| by band, `signoff sim` | 3.66 | 4.48 | 3.01 | 11.2 |
| by band, `signoff sim`, reworked buffer | 3.92 | 5.03 | 4.15 | 13.1 |
| 1 ps, CI run of fa8616a (ci-time.md) | 4.3 | 6.7 | 3.9 | 14.9 |

The same deck took up to 40% more or less time from one run to the next on
this shared machine, so only the runs side by side are compared. There the
step by band saves 23% at tt, 46% at ss and 8% at ff, and 31% in all. The
saving is least at ff, where codes 1 to 5 stay at 1 ps and no band steps above
1.54 ps.

At the two crossings the deck took 4.49 minutes at ss_cold and 3.48 at
ff_passive_high. That run used the reworked buffer (build/netlist/outbuf.spice
of md5 17e8777b421b17d65f6ce8fc538f4360), so its rows are not compared with
the 1 ps rows of range-crossings.md.
