# Trim after a channel write: scaled from the calibration counts

## 1. Design

The trim block keeps the two 128-cycle counts of the last calibration and the
divide ratio they were taken at. On a channel write after calibration both
counts are scaled once by Ncal/Nnew in `rtl/mazclk_rescale.sv`, rounded to
nearest with halves up, and the trim law of `rtl/mazclk_trimlaw.sv` is applied
to the scaled pair. Calibration restarts only when the scaled difference is
not positive or the target leaves the scaled reach. Otherwise the law's
clamped code is applied. A later write scales the calibration counts again,
so a chain of writes ending on channel k gives exactly the code and restart
decision of one write from the calibration to k.

The registers of `rtl/mazclk_trim.sv` are listed below.

| Register | Width | Taken at | Held until |
|---|---|---|---|
| count_lo, count_hi | 12 | the vcal_lo and vcal_hi captures | the next calibration |
| n_counts | 6 | calibration_begin | the next calibration |
| write_lo, write_hi | 12 | the end of the scaling | the next write |
| written | 1 | set at the end of the scaling | cleared by calibration_begin |

The law's inputs are selected by written, so the law sees the calibration
counts after a calibration and the scaled pair after a write. The change adds
25 flops and removes the 6 of the former n_target register.

## 2. Fault

The former block stored the scaled counts in count_lo and count_hi and the new
N in n_counts. A second write then scaled counts that were already rounded,
and the rounding errors added up. Worked through every sequence of writes on
the measured counts, the codes spread as given in the table below.

| Corner | Codes, single writes | Codes, any sequence |
|---|---|---|
| tt | 6 to 8 | 5 to 19 |
| ss | 12 to 17 | 0 to 18 |
| ff | 5 to 8 | 0 to 18 |

Two writes already set codes that no single write sets, and at ff two pairs
of band and channel were kept only through a sequence. At codes that long
sequences reach, the phase margin was estimated at about 54.1° and 53.0°,
under the 55° limit. This enumeration was not repeated for this change.

## 3. Verification

The case write_chain of `tb/ctrl_tb.sv` locks channel 2 at |Kvco| = 4 GHz/V
and writes channels 0, 3, 2, 3, 0, 1, 2, 4, 2, 3 and 4. The testbench takes
the calibration counts and N on the edges where the trim takes them, and
computes for every write the code and restart of one write from them. A write
is checked 40 cycles after it is strobed. A kept band must give that code and
hold lock for 200 cycles, and a restart must end in lock. The write to
channel 4 leaves the reach, so the chain goes on from a calibration at N = 32.

The results on the former and the mended block are compared below (counts at
vcal_lo and vcal_hi of 456 and 420 at N = 30, then 453 and 420 at N = 32).

| Write | N | One write | Former block | Mended block |
|---|---|---|---|---|
| 1 | 28 | 15 | 15 | 15 |
| 2 | 31 | 18 | 17 | 18 |
| 3 | 30 | 17 | 16 | 17 |
| 4 | 31 | 18 | 17 | 18 |
| 5 | 28 | 15 | 15 | 15 |
| 6 | 29 | 16 | 16 | 16 |
| 7 | 30 | 17 | 17 | 17 |
| 8 | 32 | restart | restart, code 20 | restart, code 20 |
| 9 | 30 | 18 | 18 | 18 |
| 10 | 31 | 19 | 20 | 19 |
| 11 | 32 | 20 | 21 | 20 |

Note that the former block missed even a write back to the calibration's own
channel (write 3) and to the N of a fresh calibration (write 11). The case
fails on the former block with five writes wrong and passes on the mended one.
The case two_writes now ends on code 19 (gain error +2.9%) in place of 20
(+6.2%).

`model/mazclk/logic.py` already predicts a write as one scaling of the
calibration counts, so it was left as it is. A known-answer test of its
rescale lines was added to `tests/test_logic.py`. The logic bench keeps its
single writes after lock and gained no case, because the sequence is a matter
of the trim registers alone.

## 4. Results

The runs made for this change are listed below. The logic bench ran two
simulations at a time on a shared machine with a load of 4 to 6 on eight
cores.

| Run | Result | CPU |
|---|---|---|
| `pytest tests/test_rtl.py tests/test_logic.py`, mended block | 24 passed | 12 s wall |
| the same, former block on a copy | 23 passed, test_controller_bench failed on write_chain | 13 s wall |
| `signoff sim signoff/mazclk.toml logic` | 110 checks, 0 failed, logic_bench 0, reset_unknowns 0 | 14.2 min (853.9 s), 9.6 min wall |
| `patch -p1 --dry-run` of `tests/faults/bandsearch_farther_neighbour.patch` | applies | |

The Icarus reset test and the Yosys synthesis check are part of the pytest
run. The controller flow (`bench/flow.tcl`) was not run, so the timing of the
new select ahead of the law is not yet confirmed by the flow.
