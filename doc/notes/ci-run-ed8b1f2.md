# CI run of commit ed8b1f2: the core scaled by five, three rows open

`bash .ci/run` ran on a fresh clone of commit ed8b1f2 with an empty HOME and
`CI=true`. Its spec phase of mazclk ended FAIL, 22 of 32 items passed, in
2684 s. Beside the rows of the temperature tracking, which are not built,
three rows that had been met were not met.

## 1. logic_bench: 5 failures at tt

- Case 6, four failures (trim_k3.1 and trim_k6.0 at N 28 and 32): the loop
  gain read +322 to +334% of nominal. The bench's nominal pump current
  (`icp_nominal` in bench/logic.tcl) was still the unscaled core's 35.7 uA,
  while the trim law holds Icp·|Kvco|/N with Icp five times larger. It is now
  178.5 uA. `signoff sim signoff/mazclk.toml logic --corner tt` afterwards:
  the four cases pass (gain within -13 to -15% of nominal for trim_k3.1).
- Case 5, one failure, open: in the loss-of-lock case the behavioural loop's
  vctrl goes down to 0.0546 V, against the clamp of 0.044 V (the pump's
  half-current point vrail_lo of the fit at tt), although lol follows 44
  cycles after the step. The cause is not traced. The row stays listed in
  `signoff/pending` (mazclk:spec:logic_bench).

## 2. relock and cold_lock at ss: not measured

The model bench at ss stopped in its fit's bands deck: ngspice reported
"Timestep too small; time = 1.7598e-08 ... trouble with node vband0#branch"
at the deck's stop time, so the transient had reached its stop and every
band's figures were printed (`deck_complete = 1`), but ngspice then exited
abnormally and the bench stops on a failed deck, as it must. relock (a row)
and cold_lock (a stretch row) have no ss figure; at tt and ff they are 493
and 289 ns and 2.50 and 2.30 us. Not mended: the row stays listed in
`signoff/pending` (mazclk:spec:relock).

## 3. What was met

Every other row of the lock was met at every corner, among them
static_phase_error 2.57, 2.21 and 2.96 ps, lock error 3.67, 3.52 and
5.01 ps, phase margin 63.7, 61.1 and 57.0 degrees, jitter 0.81 ps at ss and
jitter_low 0.85, 0.91 and 0.75 ps at tt, ss and ff (worst lock points in the
datasheet, section 7). The faults phase caught four of the five faults; bandsearch_farther_neighbour
could not be judged, since logic_bench fails without it, and stands in
`signoff/pending` until that row passes. The crossings configuration ended
SIGNOFF PASS. mazclk ended SIGNOFF FAIL and `.ci/run` exited 2 after 3525 s
(ci-time.md, section 5).

## 4. After the run

- Case 5 of the logic bench was traced: the fit recorded on the scaled core
  carries the detector gain into the real filter (0.861) where the fit
  recorded before carried the held gain (1.153), so the behavioural loop
  slips cycles on the 12.6% step and lol trips before vctrl reaches the
  clamp. The check stays in as a listed miss, printed as MISS and listed in
  `signoff/pending` (doc/notes/logic-case5-large-step.md). L8's own case,
  rail_short, reaches the clamp 374 ns before lol.
- The bands deck's abnormal exit was traced to ngspice's batch end after an
  analysis aborted at its stop time; the ring deck now ends with `quit`
  (doc/notes/model-bands-deck-exit.md).
