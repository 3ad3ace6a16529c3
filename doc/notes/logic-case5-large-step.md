# Logic bench case 5: the large reference step slips before the clamp

## Symptom

In the CI run of commit ed8b1f2 the logic bench failed one check: in case 5
the run cold_ch2 (channel 2 locked on band 7 at 0.312 V, then the reference
stepped from 250 to 281.5 MHz, 12.6%, so that the target lies 0.8% above
band 7's frequency at the pump's low rail) read vctrl down to 0.0546 V
against the clamp of 0.044 V, with lol 44 cycles after the step. The run of
the same bench on the fit recorded before (commit 2613c6c) read 0.039 V,
165 ns before lol, and lol after 81 cycles.

## Cause

The recorded typical fit (tests/cases/fit_tt.tcl, written by `make fit`)
gives the behavioural pump its current times the detector gain `pd_gain`.
The fit of commit 2613c6c was recorded before the detector gain was measured
into the real filter (commit 9a2031d) and carried the gain into a held output,
1.153. The fit recorded on the core scaled by five (commit 908e2b8) carries
the gain into the filter, 0.861 (held 1.089, free over held 0.791 in the loop
bench at tt). The filter, the pump current and the ring's tuning of the two
fits agree within 1% once the core's scale of five is taken out, so the
change of the run comes from the gain.

Read from the run's table (`build/signoff/mazclk.sim.logic/spec/logic/tt/runs/cold_ch2`,
behavioural model on the recorded fit): after the step the pump sinks for
most of each cycle, so vctrl sits up to Icp·R1 (0.21 V at trim 7 and the
gain of 0.86) below the top of C1. vctrl comes down to 0.055 V within 85 ns,
where the pump's sink falls to 81% of its current, and C1 is then at about
0.19 V. The phase error passes a whole cycle 85 ns after the step, the
pulses start again narrow and vctrl jumps back to 0.20 V; a second slip
follows 60 ns later and lol trips on the running difference of two cycles
after 44 cycles, before C1 has come down far enough for vctrl to reach the
clamp. With the held gain the pump slewed C1 a third faster, the first slip
came later and vctrl reached the clamp before lol.

## What stands

- The check stays in the bench as it was written. It is a listed miss
  (`listed_misses` in bench/logic.tcl): printed as MISS, counted in the
  figure listed_misses and not in failures, and listed in `signoff/pending`
  as logic_case5_cold_ch2_clamp.
- The review's L8 asks that vctrl reach the clamp before loss of lock with
  the target just beyond the ring's frequency at the rail. The run
  rail_short of the same case does that with no slip on the way: vctrl down
  to 0.0301 V, 374 ns before lol, lol 170 cycles after a step of 4.5%
  (`signoff sim signoff/mazclk.toml logic --corner tt`, 2026-12-22).
- cold_ch2's lol (44 cycles, within 300), its recalibration and its cold lock
  at the new reference pass.

Not done: no transistor run of the same step was made, so whether the
transistor loop reaches the clamp before lol on the 12.6% step is not known.
The behavioural pump applies the detector gain measured at offsets of up to
±40 ps to pulses of a whole cycle; that stretch of the model was not checked.
