# The behavioural filter ran with the default R1 at ss and ff

## Failure

The loop bench's behavioural loop missed model agreement at ss (21.3%) and ff
(14.0%) while it met it at tt (7.1%), and on identical parameters it answered
as the pulse-by-pulse loop does with 0.84 to 0.85 of its pump current
(loop-model-agreement.md, attempt 5). The model bench's phase-step check showed
the same: the behavioural loop was 9.1, 28.7 and 17.8% from the pulse-by-pulse
loop at tt, ss and ff (`step_sampled_error_pct`, CI run of b43c1d2).

## Cause

ngspice loses the first parameter of an OSDI model card written in the
parenthesised form. bench/behave.tcl wrote

    .model lpf_model lpf(r1=10320 c1=1.752e-11 ...)

and the filter ran with r1 at lpf.va's default of 8.6 kΩ, which is the tt
value, while every other value took the corner's (rscale 1.2 at ss, 0.8 at ff).
The ring's card starts with fscale=1e9, which is also its default, so it lost
nothing.

How it was found, in order (scratch runs of the CI run's ss deck):

1. The pump's charge in every cycle, icp times the pulse widths plus the
   offset charge, equalled the change of C1·v(top) + C2·v(pump) + C3·v(vctrl)
   within 0.3 aC, and the ring counted 30.000 cycles between feedback edges.
   Pump, detector and divider were right.
2. The deck's slope of tune against vctrl was 4.71 GHz/V against 4.79 in the
   models: 1.7%, too little.
3. The filter's own equations, integrated from the deck's pump current, gave
   vctrl 0.2 to 0.3 mV lower than the deck at 5 to 30 ns, with v(top) the
   same. In the deck, C1·Δv(top) was 1.200 times the integral of
   (v(pump) − v(top))/r1 at every time: R1 was 10320/1.2 Ω.
4. A filter deck alone gave the same waveforms for r1 = 8.6 k, 10.32 k and
   1 MΩ; with c1 written first, r1 took effect and c1 was lost; with a space
   after the parenthesis or with each parameter on a continuation line, every
   value took effect. The same behaviour is reported for OSDI models in
   OpenVAF's issue tracker ("Setting Parameter Values", issue 84), where the
   answer is to write the card without parentheses.

## Fix

bench/behave.tcl writes every OSDI card through `behave::model_card`, one
parameter on each `+` line. tests/test_behave_deck.py builds the filter's
card through bench/behave.tcl with every value away from lpf.va's defaults,
runs it in ngspice, and compares v(pump), v(top) and v(vctrl) with the
filter's equations within 0.2%. It fails on the old card (pump 0.435 V against
0.427 V at 2 ns), and `make pytest` now builds the OSDI files first.

## What it moved

Rerun on the CI run's fits and lock runs of b43c1d2 (the fixed deck on the
same stimulus, scored by mazclk.lockrun as the loop bench scores it), the
behavioural loop's model agreement is 7.1, 10.1 and 5.0% at tt, ss and ff
(before 7.1, 21.3 and 14.0%); with the linear loop the row's worse model
reads 7.6, 10.1 and 5.0%. Every behavioural run at ss and ff before the fix
had a zero resistor 20% off: the model bench's cold lock, relock and
phase-step check, and the channel sweep at those corners. The logic bench
runs on the tt fit alone, and the pm, noise and crossings benches use the
linear loop in Python, so none of them changed.
