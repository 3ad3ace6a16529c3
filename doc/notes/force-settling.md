# Calibration force: C1's settling against the controller's waits

The controller waits 8 reference cycles (32 ns, GAP_CYCLES of
rtl/mazclk_sequencer.sv) after each force change: before the 128-cycle count
window at vcal_lo, before the one at vcal_hi, and before release at vcal_mid.
The review of the scaling plan (J5) found that unscaled force switches would
charge the fourfold C1 with a time constant of 30 to 55 ns at ss. The force
switches, selection switches and idle buffer are in the scaled core, and the
design bench force_settle (bench/force_settle.sp, `make design
BENCH=force_settle CORNER=ss`) runs the trim part of a calibration on the
transistor pump, bias and filter with the vco input: the force goes from
vcal_mid to vcal_lo, waits, holds a 512 ns window, goes to vcal_hi with the
same wait and window, and returns to vcal_mid before release.

## At ss (0.665 V, 105 °C), schematic

| Figure | Core scaled by five | Unscaled core (commit 0f1ba73) |
|---|---|---|
| step vcal_lo to vcal_hi on C1 (mV) | 132.2 | 132.2 |
| vctrl off at the end of the wait, vcal_lo / vcal_hi (mV) | 5.9 / -31.8 | 6.2 / -32.7 |
| C1 off at the end of the wait, vcal_lo / vcal_hi (mV) | 14.2 / -53.1 | 14.2 / -53.1 |
| mean vctrl error over the count window, vcal_lo / vcal_hi (mV) | -0.035 / +0.015 | -0.031 / -0.006 |
| error in the trim's frequency slope (%) | 0.038 | 0.019 |
| at release: C1 / vctrl off (mV) | 11.7 / 2.3 | 11.7 / 2.6 |

The core scaled by four gave the same figures within 0.01 mV (the vco input
then 17 fF, the run with 21 fF for k = 5 within 0.001 mV of it).

The scaled force path moves C1 as the unscaled one did, so the scaling did
not slow it. In both, the step up to vcal_hi is slew-limited: vctrl climbs at
about 3.4 mV/ns (the idle buffer's output stage into C1, about 200 uA into 58 pF at k = 4, 250 uA into 73 pF at k = 5),
reaches vcal_hi about 46 ns after the change, overshoots by 6.5 mV at 56 ns
and is within 0.1 mV by 136 ns (the same deck with vctrl, C1 and the pump node
printed from 2 to 336 ns after the change, run by hand at k = 4).

## Decision

The wait falls short of a settled vctrl, but what the trim uses is the count,
which integrates the ring's frequency over the whole 512 ns window. The mean
error of vctrl over the window is 0.035 mV or less, 0.04% of the 150 mV
between the trim's levels, about 0.01 of a count against the counts'
difference of 54 at tt; the logic model allows 0.15 of a count for this
settling (SETTLING_COUNT in model/mazclk/logic.py). Without the overshoot's
part the slewing alone would put about 0.5 mV, 0.18 of a count, into the
mean, about the logic model's allowance. The 8-cycle waits
therefore stand and the RTL is unchanged. At release C1 is 11.7 mV from
vcal_mid, which the loop takes up as part of its acquisition; the model's
force resistance went to 200 Ohm with the switches (model/va/lpf.va), so its
force moves the model's C1 with 14.6 ns, which leaves about 8 mV at release.

The design bench is run by hand and holds no row; the CI runs that cover the
force are the logic bench (calibration on the behavioural loop) and the cold
lock of the model bench at every corner.
