# Logic bench: the controller around the behavioural loop

The logic bench (`bench/logic.tcl`, signoff bench `logic`, no corners) closes
the controller `mazclk_ctrl` around the behavioural loop of `bench/behave.tcl`
and simulates no transistor. The controller runs in Icarus through d_cosim
(`tb/mazclk_ctrl_cosim.sv`), and the ring and filter are the Verilog-A models
built by `make osdi`. Every case starts from reset with vctrl at 0 V, so each
calibration, release and lock is the controller's own. The run records the
detector inputs, vctrl and the controller's words, and the bench compares them
with what the trim law and band search of `model/mazclk/calib.py` give on the
same parameter set. The Icarus reset test `tb/reset_test.sv` runs last.

## 1. Figures

The bench prints the figures below as `name = value` lines. The log
`logic.log` in the run folder holds every check with its reading, and each
run leaves a plot of vctrl, band, trim and phase error (`NAME.png`).

| Figure | Meaning | Row |
|---|---|---|
| failures | failed checks of cases 1 to 9, 0 to pass | logic_bench |
| listed_misses | failed checks named in `listed_misses` of bench/logic.tcl, printed as MISS and listed in signoff/pending, not counted in failures (doc/notes/logic-case5-large-step.md) | |
| bad_reference_flagged | 1 when both far references end in cal_fail and the loop is never released | logic_bad_reference |
| reset_unknowns | controller output bits unknown after reset in Icarus | logic_reset |
| coldlock_chN_us | calibration start to lock, channel N | |
| lol_cycles, lol_saturated_cycles | reference step to lol (case 5) | |
| lol_vctrl_v | lowest vctrl between the step and recalibration | |
| gain_kK_nN_pct | loop gain Icp·\|Kvco\|/N against nominal (case 6) | |
| code0_lock_vctrl_v | lock vctrl in the upper half of code 0 | |
| qen_phase_ps | largest phase error over the last 25 cycles of each QEN stretch (case 9) | |
| cpu_caseN_s, cpu_analysis_s, cpu_logic_s | CPU time of each case, of the analysis, and in all | |

A failed check is counted and named in the log and on stderr, and the bench
still exits with 0. A simulation that fails or stops short of its stop time
(checked by `behave::run`), an analysis that cannot read a run, and a reset
test that does not compile or prints no `reset_unknowns` end the bench with a
non-zero exit.

## 2. Parameter sets

The typical set is `tests/cases/fit_tt.tcl`, the fit that the model bench
measured from its own block runs at tt and wrote as `fit.tcl` (`make fit`
copies it). It holds every band at 0.20, 0.325 and 0.45 V, band 7 down to the
pump's rails, the calibration ladder (`vcal`), the pump current at codes 0,
3, 16 and 31, and the measured filter, detector and divider figures. The
synthetic sets are derived from it in the bench, as listed below. Each keeps
its reason in a comment in `bench/logic.tcl`, and none depends on a figure of
the earlier typed set.

| Set | Derived from the typical set by | Used in |
|---|---|---|
| typical | as recorded | 1, 3, 4, 5 |
| far_low, far_high | reference of 100 and 450 MHz | 2 |
| k3.1_ch0, k3.1_ch4, k6.0_ch0, k6.0_ch4 | every band's curve scaled about its frequency at the lock vctrl of channel 0 or 4, so \|Kvco\| there is 3.1 or 6.0 GHz/V | 6 |
| boundary_above, boundary_below | whole ring scaled so channel 2 lies 1.5% above or below the frequency at which its band and the next faster band count equally far from the target | 7 |
| code0_upper | whole ring scaled so channel 2 falls at code 0's frequency at 0.225 V | 7 |
| stepped | reference of channel 2's band at vrail_lo × 1.008 / 30 | 5 (recalibration) |
| saturated | channel 2's band held at its vcal_lo frequency below vcal_lo | 5 |

## 3. Cases

Each case is one or more behavioural runs from reset. Runs that would repeat
a cold lock are shared: the runs of channels 0, 1 and 2 go on after their
cold lock into cases 4 and 5. The cases and their checks are given in the
table below.

| Case | Runs | Checks |
|---|---|---|
| 1 cold lock | cold_ch0 to cold_ch4 (channels other than 2 written on edge 5) | release 512 cycles after the calibration start, band and trim of the law, cal_fail low, lock within 192 cycles of release, phase error ≤ 10 ps over the last 25 cycles |
| 2 far reference | far_low, far_high | cal_fail and cal_done, never released, no lock, band of the law, the law fails |
| 3 write during the trim | write_during_trim: channel 3 written 300 cycles in | the write lands in a trim window, vcal_mid on the restart edge, then as case 1 for N = 31 |
| 4 writes after lock | cold_ch1 then channel 3 (inside reach); cold_ch0 then channel 4 (outside) | inside: the law keeps the reach, force and band unchanged, trim of the law on the scaled counts, lock held, phase error ≤ 10 ps 200 cycles after the write; outside: the law leaves the reach, recalibration, then as case 1 for N = 32 in a new band |
| 5 loss of lock at the rail | cold_ch2 then the reference step; rail_short | lock before the step, vctrl down to the clamp (vrail_lo) before lol, lol within 300 cycles of the step, recalibration at the new reference as case 1 |
| 6 trim against \|Kvco\| and N | trim_k3.1_n28, trim_k3.1_n32, trim_k6.0_n28, trim_k6.0_n32, to 16 cycles after release | release, band and trim of the law, cal_fail low, Icp·\|Kvco\|/N within ±20% of 35.7 µA × 4.8 GHz/V / 30 |
| 7 band boundary and code 0 | boundary_above, boundary_below (to the end of the band search); code0_upper | the law keeps the nearer band, and the controller keeps it once the search is over (force at vcal_lo); code 0 as case 1 |
| 8 reset test | Icarus, `tb/reset_test.sv` | reset_unknowns = 0, qen low and OUTPUT reading 0 after reset |
| 9 output mode in lock | cold_ch3, then QEN written 1 and, 300 cycles later, 0 | qen follows each write on the edge that takes it, lock held, band, trim, s, force, bias_en, cal_done, cal_fail and lol unchanged, phase error ≤ 10 ps over the last 25 cycles of each stretch |

On the typical set the step of case 5 is large (12% for band 7 from 0.305 V
to the 0.044 V rail), so the loop slips cycles while it slews and lol says
little about the ±2-cycle running difference. The saturated set gives the
same target 0.8% beyond the ring at the rail after a step of only 4.5%, so the
loop rails without a slip on the way and lol comes from the steady 0.8% error,
which the running difference must catch within 300 cycles.

In case 6 the loop gain is taken at the lock vctrl that the set gives for the
target in the band that the controller kept, with the pump current of the
trim code that it chose.

## 4. Counts and the law

The controller counts cal_clk over windows of exactly 32 or 128 reference
cycles, but the window's phase against cal_clk is free, and cal_clk edges are
unevenly spaced because the prescaler divides by 5 for s of its 7 cycles. A
count therefore lies within floor and ceiling of the exact count widened by
the peak-to-peak spread of the edges (0 to 0.19 of a period for N = 28 to 32)
and by 0.15 count for vctrl still settling when a trim window starts. The
bench replays the band search and the trim law of `calib.py` over every count
in that range. A band or trim code passes when it is one that the law gives
for a possible count, and the log gives the law's code on the exact counts
beside it. After a channel write inside the reach, the code before the write
narrows the counts that the scaling starts from, so the rescaled code is
checked against that narrower set.

## 5. Results

The figures below are from `signoff sim signoff/mazclk.toml logic` on the
recorded tt fit (behavioural model on parameters measured on the schematic).
All 121 checks passed, so failures = 0, bad_reference_flagged = 1 and
reset_unknowns = 0.

The calibrations that end in lock are given in the table below. The band
and trim are those the controller chose, with the law's code on the exact
counts in parentheses, and the phase error is the largest of the last 25
cycles of the stretch.

| Case | Run | N | Band (law) | Trim (law) | Release (cycles) | Lock after release (cycles) | Phase error (ps) | Lock vctrl (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | cold_ch0 | 28 | 8 (8) | 4 (4) | 512 | 128 | 0.97 | 0.321 |
| 1 | cold_ch1 | 29 | 7 (7) | 2 (3) | 512 | 160 | 3.0 | 0.346 |
| 1 | cold_ch2 | 30 | 7 (7) | 3 (3) | 512 | 160 | 2.2 | 0.305 |
| 1 | cold_ch3 | 31 | 6 (6) | 4 (4) | 512 | 128 | 1.6 | 0.347 |
| 1 | cold_ch4 | 32 | 6 (6) | 5 (5) | 512 | 128 | 0.72 | 0.305 |
| 3 | write_during_trim | 31 | 6 (6) | 4 (4) | 512 | 128 | 2.4 | 0.347 |
| 4 | cold_ch0, after channel 4 | 32 | 6 (6) | 5 (5) | 512 | 128 | 0.89 | 0.305 |
| 5 | cold_ch2, at 279.9 MHz | 30 | 5 (5) | 5 (5) | 512 | 160 | 0.81 | 0.333 |
| 7 | code0_upper | 30 | 0 (0) | 13 (14) | 512 | 160 | 1.0 | 0.225 |

The other cases gave the figures below.

| Case | Run | Result |
|---|---|---|
| 2 | far_low, 100 MHz | band 15, cal_fail 512 cycles after the start, not released |
| 2 | far_high, 450 MHz | band 0, cal_fail 512 cycles after the start, not released |
| 3 | write_during_trim | written at vcal_lo, vcal_mid again on the restart edge |
| 4 | cold_ch1, channel 1 to 3 | band 7 kept, no force, trim 2 to 4 (law from trim 2: 4), lock kept, 0.56 ps after 200 cycles |
| 4 | cold_ch0, channel 0 to 4 | recalibration after the write, band 8 to 6 |
| 5 | cold_ch2, 250 to 279.9 MHz | vctrl down to 0.039 V (clamp 0.044 V) 165 ns before lol, lol 81 cycles after the step |
| 5 | rail_short, 250 to 261.2 MHz | vctrl down to 0.027 V 430 ns before lol, lol 177 cycles after the step |
| 6 | trim_k3.1_n28 | band 8, trim 19 (law 18), +13.6% loop gain |
| 6 | trim_k3.1_n32 | band 6, trim 21 (law 21), +5.0% loop gain |
| 6 | trim_k6.0_n28 | band 8, trim 1 (law 1), +7.3% loop gain |
| 6 | trim_k6.0_n32 | band 6, trim 3 (law 3), +4.8% loop gain |
| 7 | boundary_above, boundary_below | band 6 and band 7 kept, as the law gives |
| 8 | reset test | reset_unknowns = 0 |
| 9 | cold_ch3, QEN 1 then 0 | qen rose on cycle 713 and fell on cycle 1013, lock held, nothing else moved, 0.31 ps at both writes |

The loop gains of case 6 include the measured detector gain of 1.126, which
the typed set took as 1.

## 6. Run time

The ring runs at ten steps a cycle (`behave::ring_steps`), because the
digital events of the divider already place most time points. Against 50
steps a cycle, fdiv moved by 0.2 ps over the first microsecond of a cold
start and the phase error of a held 40 ps step by 0.46 ps, for a third of the
CPU time. Two runs go at once. The Icarus cosimulation nearly doubles the
cost of the deck, because its time points pass through a thread handover
between ngspice and vvp (most of the kernel time in a profile is that
signalling): a microsecond of loop with the controller took 8 to 13 s of CPU,
against 4.7 s for the same deck locked in band 7 with the words held.

The CPU time of each case in that run is given below. A run shared by two
cases is split between them by simulated time at the write or step.

| Case | Runs | CPU (s) |
|---|---|---|
| 1 cold lock | 5 cold stretches | 157 |
| 2 far reference | far_low, far_high | 60 |
| 3 write during the trim | write_during_trim | 42 |
| 4 writes after lock | stretches after the writes | 42 |
| 5 loss of lock | step of cold_ch2, rail_short | 84 |
| 6 trim | 4 runs | 83 |
| 7 boundary and code 0 | 3 runs | 48 |
| 8 reset test | Icarus | 0.05 |
| analysis and plots | | 26 |
| in all | 16 runs | 548 |

The earlier runs of the bench on the typed set took 526 to 627 s of CPU on
this machine, as the other work on it changed, and 5 to 7 minutes of wall
time with two runs at once.

Case 9 came later. In its first run (signoff sim, with four cases at a time)
it took 38 s of CPU (cpu_case9_s), and the bench 814 s in all (cpu_logic_s)
and 4 min 50 s of wall time.

## 7. Use

`signoff sim signoff/mazclk.toml logic` runs the bench, and the run lands in
`build/signoff/mazclk.sim.logic/spec/logic/tt/` (runs under `runs/`, about
0.5 GB of waveforms). `tclsh bench/logic.tcl -reuse` with SIGNOFF_DIR set to
such a folder reads its runs again without simulating, for work on the
checks only. The predictions of the law and the readings of each run come
from `python -m mazclk.logic` (model/mazclk/logic.py, tested by
tests/test_logic.py).
