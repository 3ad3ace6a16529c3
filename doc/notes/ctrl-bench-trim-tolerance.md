# Controller bench: trim tolerance too tight at small Δ

In the one-off mutation run of `tb/ctrl_tb.sv` (copies of the RTL, not kept in
the repository), the case trim_kvco3.1_n32 failed under three mutations that do
not touch the trim, with code 26 against a law of 24.

## 1. Cause

At |Kvco| = 3.1 GHz/V and N = 32 the trim windows differ by Δ = 26.0 counts,
and one count of Δ moves round(M/Δ) by 1.5 codes. Each window count is exact to
one count (the trace of the counts stayed within one count of the model's
value in every window), so Δ can be two counts off and the code three codes
off. The bench allowed one code, and the result depended on the phase of the
clocks at the start of the case.

## 2. Fix

The bench accepts a trim code between the law applied to Δ + 2 and to Δ − 2,
and keeps the check that the loop gain lies within ±20% of nominal. The case
gave code 26 and a gain error of +4.6%, which the loop-gain budget covers with
its ±4% count term and ±3% code-step term together.
