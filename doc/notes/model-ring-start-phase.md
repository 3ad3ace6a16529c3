# Behavioural ring lost its start phase

The Verilog-A ring (model/va/ring.va) is a phase integrator, and its start
phase was first given as the initial condition of `idt`. The behavioural deck
places the first reference edge from the time at which the ring's second
rising edge reaches the divider, so the start phase sets the phase step of a
run.

## 1. Cause

With OpenVAF and ngspice the initial condition of `idt` holds at the
operating point only. In the first transient step the integral restarts from
zero, so the ring jumped from its start phase of -0.25 cycle to 0 and rose at
once. A scratch run of the held deck at tt (typed development fit, model)
showed the first rising crossing at 0 s instead of 33 ps (a quarter cycle at
7.5 GHz), and the first fdiv edge arrived 128 ps after the reference instead
of 40 ps before it.

## 2. Fix

The start phase is added outside the integral (`phase = phase0 +
idt(frequency, 0)`), which holds at the operating point and in the first
step alike. The same scratch run then gave its first crossing at 33.3 ps, and
the 600 ns phase-step run of the held deck started from 40.35 ps for a set
40 ps.
