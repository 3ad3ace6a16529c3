# qclk and qdiv: first sizes

The quarter-rate phases step on rising edges only: q0 and q180 rise from the
master's nodes when ckb falls, and q90 and q270 from the slave's nodes when
ck falls. A spacing is therefore the high or the low time of clk_out plus
the difference between the two paths from clk_out to those falling clock
edges, plus any difference between master and slave. The true/complement
skew of a latch lies between a rising and a falling node, so it moves the
duty cycles more than the spacings.

The first sizes were tried in scratch runs at tt and 8 GHz with clk_out
driven from an ideal pulse through the output buffer (51% duty), each output
loaded by a kit INVx4 and 4 fF. Two failures came out of them.

## 1. ck and ckb did not cross

With a 2-fin pass gate and a 2-fin inverter, ck rose 2.1 ps before ckb fell
and fell 2.1 ps after ckb rose, so the inverter path was slower than the pass
gate. The cross-coupled inverters (1 fin, rvt) pulled the crossings only part
of the way together, and master and slave saw different edges: their skews
were -2.6 and -4.3 ps. The table gives the two crossing offsets for the sizes
tried.

| Pass gate (fins) | Inverter (fins) | ck rise less ckb fall (ps) | ckb rise less ck fall (ps) |
|---|---|---|---|
| 2 | 2 | 2.08 | -2.09 |
| 2 | 3 | 0.88 | -0.85 |
| 1 | 2 | -0.52 | 0.53 |
| 1 | 3 | -1.59 | 1.68 |
| 2 | 4 | 0.23 | -0.16 |

The inverter is now 4 fins against the 2-fin pass gate. Doubling the
cross-coupled inverters moved the offsets by less than 0.5 ps.

## 2. Falling nodes led rising ones

With equal stacks (2 fins each), every latch node fell 1.5 to 2.5 ps before
its complement rose, which shortened every phase's high time by about 1%.
Pull-up stacks of 5 fins (data) and 4 fins (clock) against pull-downs of 3
and 3 put the skew at -0.6 to -0.8 ps at tt and ff and -0.1 to -0.3 ps at ss
in the qdiv bench. Stronger keepers made it worse (-1.6 ps at ss with 2-fin
keepers), so the keepers stay at 1 fin. The skew's spread over the corners
(about 0.9 ps from ss to ff) is larger than the 0.4 ps that the budget gives
it, and no single pull-up ratio brings all three corners within it. The qdiv
bench's phase error stays at 0.04 to 0.28 ps and its duty error at 0.31 to
0.69% at tt, ss and ff.
