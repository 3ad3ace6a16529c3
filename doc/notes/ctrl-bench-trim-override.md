# Controller bench: trim constant set by the bench

A one-off mutation run of `tb/ctrl_tb.sv` on copies of the RTL (not kept in the
repository) passed every case with TRIM_M changed from 1045 to 1245 in
`rtl/mazclk_ctrl.sv`.

## 1. Cause

The bench instantiated the controller with `.TRIM_M(TRIM_M)` from its own
constant, so the RTL's default value was never used and a wrong M in the RTL
could not show.

## 2. Fix

The bench instantiates the controller with its default parameters and checks
the trim code against the law with its own M = 1045. The same mutation then
failed 19 of the 22 cases. `tests/test_rtl.py` also compares the RTL's TRIM_M with
TRIM_M of the Python model and with the value derived from the model's gain
target.
