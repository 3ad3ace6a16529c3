# Controller bench: writes dropped after reset release

The first run of `tb/ctrl_tb.sv` in Icarus reported a release 511 cycles after
bias_en in every cold-lock case, against 512.

## 1. Cause

The bench wrote CTRL and CHANNEL on the first reference cycles after rst_n
rose. The reference domain stays in reset for two more edges in its reset
synchroniser, so those writes were dropped. Calibration then started from
reset and restarted on the later channel write, while the bench took its start
from an earlier cycle. A trace of the request line showed windows at 40, 80 and
onward after the restart, so the controller itself kept the 512-cycle sequence.

## 2. Fix

The bench waits four reference cycles after reset release before its first
write. Register writes in the first two cycles after release are ignored by
design, and ctrl-crossings.md says so. The next run of the bench gave 512 in
every cold-lock case.
