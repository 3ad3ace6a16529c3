# Behavioural ring edges jittered by one time step

The behavioural ring drives the XSPICE prescaler through an adc_bridge, which
sees a threshold crossing only at the next accepted time point. With the step
bounded to 50 steps a ring cycle (2.7 ps at 7.5 GHz), every fdiv edge was late
by anything from 0 to 2.7 ps.

## 1. Symptom

In the 600 ns phase-step run of the held deck at tt (typed development fit,
model), the settled phase error jumped between 0 and -2.5 ps from cycle to
cycle, instead of decaying smoothly. The loop answered the jitter as if it
were phase error, and the comparison with the linear model read 22.4%
instead of about 16%.

## 2. Fix

The ring bounds its next step to the time left before its next rising
crossing plus 0.05 ps (`$bound_step` in model/va/ring.va), besides the 50
steps a cycle. A time point then falls just past every rising edge, so the
bridge sees each edge within 0.05 ps. The same run settled smoothly to
-0.05 ps after 600 ns, and it agrees with the pulse-by-pulse loop of
model/mazclk/sampled.py within 0.37 ps over all 150 cycles. The extra point a
cycle costs nothing measurable, since the run also took 8% less CPU time.
