# Noise bench and output buffer deck: CPU time

The noise bench reads the ring's impulse sensitivity at three lock points
(mid, low and high) from one kicked transient each, and the device noise of
the ring at 60 phases of the settled cycle. In the unchanged bench at tt on
this machine the three kicked transients took 181 s of CPU each, 543 s of the
732 s that its ngspice runs took, while the three device-noise decks took
3.4 s each. Everything before and after the readings (calibration, lock
points, pump, detector, pump noise and the vdd decks) took about 190 s and is
not changed here. The readings are now about a quarter of their former
length, and the bench runs at 42 to 47% of its former CPU with every jitter
figure within 0.5%. Its figures remain model estimates from simulated
sensitivities and device noise.

## 1. What was cut

Each reading is set up as in the table below.

| Setting | Before | Now |
|---|---|---|
| kicks on o1 | 60, stepping through the cycle | 30 (15 pairs), through the cycle |
| kicks on vring | 60, stepping through the cycle | 20 (10 pairs), through one third of the cycle |
| kicks on o2 and o3 | 60 each | 2 each (one pair), checking the copy of o1 |
| sensitivity of o2 and o3 | read from their own kicks | o1's, delayed by 2/3 and 1/3 of a cycle |
| periods from kick to kick | 6 | 5 |
| line after a kick starts | 2 periods after it | 1.5 periods after it |
| wait before the first kick | 5 ns | 3 ns |
| supply holds for the pushing | 4.6 ns, read from 2.5 ns | 3.6 ns, read from 1.5 ns |
| kick phases | stepped on the target period | placed on the ring's own period and edge |
| curve between pairs | linear | periodic cubic spline |
| phases of the device-noise table | 60 | 60 |

A kicked transient now takes 38 to 41 s of CPU. Before it, a run of 3.3 ns
without kicks (2.5 to 2.8 s) gives the ring's own period and the time of an
o1 edge at the reading's lock point.

## 2. Why the figures hold

Each change was first tried on the waveforms of the unchanged bench at tt
(mid, low and high), read again by `mazclk.noise` with that change alone.
These were one-off readings, which the repository does not repeat.

**Stages alike.** The rms difference between o2 and o1 delayed by 2/3 of a
cycle, between o3 and o1 delayed by 1/3, and between vring and itself delayed
by 1/3 is given below, in percent of the node's peak.

| Reading | o2 | o3 | vring |
|---|---|---|---|
| mid | 0.5 | 0.7 | 1.3 |
| low | 0.5 | 0.5 | 1.3 |
| high | 0.5 | 0.3 | 0.7 |

The output buffer's 12 fF of coupling on o1 and the prescaler's input on o2
are small beside a stage of 720 fins with its band capacitors, and do not
show above the kicks' own spread (1.1 to 3.1%). With o2 and o3 taken from o1
the ring's white and flicker terms moved by -0.25 to -0.39% and -0.11 to
-0.34%. Every reading checks this at its own corner and lock point. One pair
of kicks on o2 and one on o3, at o1's phases 0.9 and 0.4 (one in each lobe of
its sensitivity), is compared with the copy, and a reading whose pairs differ
from it by more than 5% of the peak fails (`--copy-limit`). The runs of
section 3 read 0.29 to 1.02%.

**Kick spacing.** Read as if the kicks were 5 periods apart, with the line
after a kick starting 1.5 periods after it, the same waveforms moved the white
and flicker terms by 0.02%. Both lines of a kick then hold three edges at
every phase.

**Fewer pairs.** Straight lines through 15 pairs on o1 cut the sensitivity's
peaks and lost 1.7 to 3.4% of the white term. A periodic cubic spline through
the same 15 pairs came within -0.6 to +1.1% of a spline through all 30, and
the linear curve through all 30 lay 0.5 to 0.9% below that spline. vring
read from 10 pairs within one third of the cycle at the former step of 1/30
of a period, repeated three times, moved the ring's terms by 0.3% or less.

**Phases.** At its lock point the ring runs 0.03 to 0.11% faster than its
target (133.19 ps against 133.33 ps at mid), so pairs planned on the target
period stepped 0.046, 0.045 and 0.036 of a period instead of 1/30, and the 30
pairs of a node covered 1.1 to 1.4 cycles, unevenly. With 15 pairs the same
error would bunch or part the pairs by up to 0.15 of a period. The run
without kicks gives the ring's own period, so the pairs now fall at set
phases, and both kicks of a pair meet the cycle within a few thousandths of a
period of each other.

**Settling and holds.** The ring's period was within 30 ppm of its final
value 2.5 ns after the start at all three points, so the first kick comes at
3 ns. The pushing read from 1.5 ns after each supply step over 2.1 ns was
within 0.02% of the reading from 2.5 ns, and its two windows agreed within
3e-5 against the 5e-4 allowed.

What the notes "Noise bench: kick pairs and the line before a kick" and
"Noise bench: kick sign spread at tt" fixed is kept: the pairs of opposite sign at one phase, the line before a kick ending where its
current starts, the delay read at the edge nearest the line before the kick,
the 10% limit on the sign spread (now over o1, vring and the check pairs),
and at least 20 kicks on every node whose curve is read.

## 3. Figures before and after

Both benches were run with `signoff sim signoff/mazclk.toml noise --corner X`
on this machine, the unchanged bench on commit ff071ee and the changed one,
one corner at a time, on two cores shared with other runs. The
run folders (build/signoff/mazclk.sim.noise/spec/noise/X) are emptied by the
next run of the bench and are not kept. The figures are given in the table
below.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| jitter_ps | 0.7615 | 0.7631 | 0.8105 | 0.8118 | 0.6432 | 0.6420 |
| jitter_ring_ps | 0.5559 | 0.5581 | 0.6020 | 0.6038 | 0.4493 | 0.4475 |
| jitter_pump_ps | 0.1766 | 0.1766 | 0.1883 | 0.1883 | 0.1501 | 0.1501 |
| jitter_r1_ps | 0.3430 | 0.3430 | 0.3525 | 0.3525 | 0.3032 | 0.3032 |
| jitter_r3_ps | 0.3352 | 0.3352 | 0.3518 | 0.3518 | 0.2933 | 0.2933 |
| jitter_divider_ps | 0.0988 | 0.0988 | 0.1050 | 0.1050 | 0.1068 | 0.1068 |
| vddr_added_ps | 1.0057 | 1.0066 | 1.0298 | 1.0305 | 0.9451 | 0.9445 |
| jitter_worst_ps | 0.8470 | 0.8489 | 0.9075 | 0.9106 | 0.7498 | 0.7511 |
| worst_ring_ps | 0.7547 | 0.7568 | 0.8094 | 0.8128 | 0.6790 | 0.6805 |
| worst_pump_ps | 0.1402 | 0.1402 | 0.1578 | 0.1578 | 0.1122 | 0.1122 |
| worst_r1_ps | 0.2509 | 0.2509 | 0.2649 | 0.2649 | 0.2062 | 0.2062 |
| worst_r3_ps | 0.2428 | 0.2428 | 0.2591 | 0.2591 | 0.1980 | 0.1980 |
| worst_divider_ps | 0.0788 | 0.0788 | 0.0793 | 0.0793 | 0.0828 | 0.0828 |
| isf_sign_spread_pct | 3.08 | 1.67 | 4.93 | 2.1 | 6.84 | 1.79 |
| cpu_s | 747.5 | 317.6 | 682.1 | 290.2 | 767.7 | 361.6 |

The ring terms move by 0.2 to 0.4% and every other term is unchanged, since
nothing outside the readings changed. The sign spread is lower because both
kicks of a pair now meet the cycle at one phase. The check pairs read 0.29 to
1.02% off their copies. The bench's other figures move by 0.43% or less,
except the ring's flicker corner (its flicker term over its white term),
which moves from 0.2537, 0.2082 and 0.2325 MHz to 0.2518, 0.2054 and
0.2321 MHz. An earlier run of the same readings, with the
check pairs left out of the sign spread, gave the same figures in 334.3,
303.7 and 353.8 s (44.7, 44.5 and 46.1%), and a first run of the unchanged
bench at ss took 704 s by the command's user and system time. CPU time varies
with what else runs on the two cores, so the ff run, at 47.1%, has the least
margin.

## 4. Output buffer deck

The outbuf deck started every run with its off band plates at 0 V and waited
6.5 ns before reading. Its plates now start at their running level (0.42 vdd
above 0.95 of their ring node, as in the qdiv deck), and the buffer's slicer
node at its running charge, 0.12 vdd above o1, which the calibration's ring
runs read as 0.075 to 0.11 V at every corner. The band search waits 2 ns and
the duty-cycle run 3 ns. The ring's two windows agree as before, and the band
search reads every code within 1.1e-5 of the former deck.

One-off runs of the deck's circuit at ss (band code 2) for 16 ns showed how
far a reading had settled. From the former start, 12-cycle windows from 2,
4, 6.5, 9, 11.5 and 14 ns read the buffer power as 0.164585, 0.165031,
0.16528, 0.165182, 0.165192 and 0.165189 mW, and the duty cycle as 49.6072,
49.6358, 49.6441, 49.6465, 49.645 and 49.645%. From the new start the same
windows read 0.165143, 0.165178, 0.16519, 0.165187, 0.165192 and 0.165189 mW,
and 49.6435, 49.6451, 49.6455, 49.6451, 49.6469 and 49.6457%. The former
figures at 6.5 ns were therefore still 5e-4 off the settled power, while from
the new start a window from 3 ns is within 2e-4 of it. At tt a slicer node
started at vdd/2 kept the duty cycle 0.0035 points high in a window from
1.5 ns, and at ss 0.0066 points high with a 2 ns wait, which is why the slicer
node is now started at its running charge. A run at ss_cold (band code 3)
settled likewise at 0.159075 mW from both starts, where the former deck read
0.15903 at 6.5 ns. Single windows of these runs also scatter by up to 0.2% in
power from their neighbours once settled (0.165304 against 0.16519 mW at ss,
0.226146 against 0.22656 at ff), so the power figure cannot be read closer
than that from one window.

The figures of `signoff sim signoff/mazclk.toml outbuf --corner X` before and
after, with the CPU time of each run (user and system time of the command),
are given below.

| Corner | Deck | band_code | frequency_ghz | buffer_power_mw | duty_pct | CPU (s) |
|---|---|---|---|---|---|---|
| tt | before | 6 | 7.94708 | 0.196495 | 49.8666 | 145.3 |
| tt | now | 6 | 7.94708 | 0.196485 | 49.8671 | 87.2 |
| ss | before | 2 | 7.56592 | 0.16528 | 49.6441 | 146.0 |
| ss | now | 2 | 7.56604 | 0.165172 | 49.6448 | 87.9 |
| ff | before | 14 | 7.63416 | 0.22655 | 49.9383 | 140.0 |
| ff | now | 14 | 7.63415 | 0.226552 | 49.9381 | 87.6 |

The same deck at the four crossings of bench/crossings.toml
(`signoff sim bench/crossings.toml outbuf --corner ss_cold,ff_hot_low,ss_passive_low,ff_passive_high -j 2`)
gave the figures below, in 570.7 s of CPU for the four before and 365.6 s
now.

| Crossing | Deck | band_code | frequency_ghz | buffer_power_mw | duty_pct |
|---|---|---|---|---|---|
| ss_cold | before | 3 | 7.77702 | 0.15903 | 49.9376 |
| ss_cold | now | 3 | 7.7771 | 0.159244 | 49.9379 |
| ff_hot_low | before | 8 | 7.56855 | 0.192577 | 49.7676 |
| ff_hot_low | now | 8 | 7.56855 | 0.192579 | 49.7678 |
| ss_passive_low | before | 2 | 7.6393 | 0.16735 | 49.696 |
| ss_passive_low | now | 2 | 7.63929 | 0.167346 | 49.6962 |
| ff_passive_high | before | 10 | 7.92562 | 0.233868 | 49.9742 |
| ff_passive_high | now | 10 | 7.92562 | 0.23384 | 49.9743 |

The band codes are unchanged, the frequency moves by 1.6e-5 at most and the
duty cycle by 0.0007 points at most, within the ring's window tolerance of
2e-4. The buffer power does not hold that tolerance at ss (-6.5e-4 against
the former deck) and ss_cold (+1.3e-3). At ss the former figure was itself
5e-4 above the settled power, and at ss_cold both lie within the scatter of
single windows given above. The duty_cycle row is met at every corner and
crossing, as before. The CPU time is 60 to 64% of the former deck's.

## 5. The supply output deck in one transient, and the half

The supply decks of every path at two points (`doc/notes/supply-vdd-figures.md`)
came after the cut of section 1, and the output deck (outbuf, qclk and
qdiv) took more than half of them: two transients of 36 ring periods for
the buffer's two levels and two of 19 for each of qclk and qdiv, 148 periods
of the whole chain at each point. It is now one transient of 48 periods whose
supplies step in turn (bench/supply.tcl, output_windows): the buffer starts
at its low level and steps to its high one, and is read twice near the end of
each level, 2 periods apart, within 0.02 ps; qclk and qdiv then step down and
up while the buffer stays high, and their edges are read against the clk_out
rise after the same period, so that the buffer's drift drops out. A first
layout read qdiv 1 period before its high level began, where q0's rise of
the next period already fell inside it, and its two reads differed by 0.96 ps;
qdiv's reads now lie 3 periods or more before its level ends.

Both benches then ran side by side at tt on this machine with nothing else
running (`signoff sim signoff/mazclk.toml noise --corner tt`, the bench of
e8b6bf8 in a work tree of that commit), with cpu_s as printed:

| Part, CPU s | e8b6bf8 | now |
|---|---|---|
| calibration, lock points, pump and detector (search, trim, slope, reach, pump, input, detector and their states) | 336 | 348 |
| ring readings (period, ISF and device-noise runs) | 1366 | 501 |
| pump noise at channel 2 and at every point in reach | 48 | 41 |
| vdd and vddr decks (vdd_cpu_s) | 94 | 349 |
| whole bench, cpu_s (with the Python runs) | 1882 | 1276 |

The bench runs at 68% of the CPU of e8b6bf8. Its readings run at 37%, and the
output decks took 119 s at the two points where the two transients a level
took 268 s in this session's first run of the bench (before the change, not
side by side). Every jitter figure of the two runs matches the run before
the change exactly, and lies within 0.25% of e8b6bf8 (jitter_ps 0.7628
against 0.7615, jitter_worst_ps 0.8487 against 0.8470). The figures of the
output deck moved by 0.44% or less (vdd_qdiv_delay_ps_per_mv_worst -0.04555
against -0.04535 ps/mV, the rest 0.41% or less).

The half of e8b6bf8's CPU, 941 s, is out of reach with the supply figures of
every path at two points. The part of the bench that the cut could reach, the
readings, is at 37%, but the calibration and lock points (336 and 348 s) are
the blocks' shared runs that every loop bench repeats, and the supply decks
add 255 s to the 94 s of the former vdd decks. Without that addition the
bench would run at 54%. Two further cuts were tried on the divider deck
(the divider and output decks took 246 of the supply decks' 349 s) and not
kept: a largest step of 4 ps in place of 2 ps took as long (61 against 56 s)
and moved the divider's delay by 2%; the ring's o2 wave on every fourth phase
with 4 ps steps took 39 s in place of 68 s but moved the delay by 2.6%, a
loss of fidelity for 53 s of a 1276 s bench. The bench stays listed in
`signoff/pending` (noise_bench_cpu) with this figure.
