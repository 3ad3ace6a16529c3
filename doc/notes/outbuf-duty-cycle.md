# outbuf: duty cycle at the serializer load

The buffer described here, with its fixed input stage and skewed chain, has
been replaced by an AC-coupled buffer. The sizes in its first table are
superseded by outbuf-duty-crossings.md, and the figures in its second table by
the last table of this note. Both are kept as the history of the design.

The first buffer was a symmetric chain of rvt inverters (2/2, 6/6, 18/18 and
54/54 fins). `signoff sim signoff/mazclk.toml outbuf` gave a duty cycle of
33.8% at tt, 30.5% at ss and 36.6% at ff. The ring is lightly starved, so o1
swings from 0 to about 0.52 V at tt, while the fixed rvt input stage switches
near 0.35 V. o1 is above that threshold for only 40% of the cycle, and the
weak pull-down of the input stage loses a few more picoseconds, so its output
is high for about 64% of the cycle.

The three stages after the input stage are now skewed in alternation: a weak
pull-down in the second stage, a weak pull-up in the third and a strong
pull-up in the last, which together lengthen the high time at the load. With
rvt devices the skew gave 50.7% at tt but 54.7% at ss and 49.5% at ff,
because the skew is a delay difference and rvt delays spread most over the
corners. With slvt devices in the three skewed stages the spread over the
corners fell to about 2.5 points. The final chain is given in the table
below.

| Stage | Model | NMOS fins | PMOS fins | Net driven |
|---|---|---|---|---|
| 1 | rvt | 2 | 2 | x1 |
| 2 | slvt | 3 | 9 | x2 |
| 3 | slvt | 22 | 12 | x3 |
| 4 | slvt | 40 | 64 | out |

With the final vco, whose off band plates are biased to vring
(vco-off-plate-bias.md), `signoff sim signoff/mazclk.toml outbuf` gives the
figures in the table below. The bench picks, by a binary search at 0.325 V,
the highest code whose frequency is at least 7.5 GHz. Each search step and
the duty-cycle run wait 6.5 ns after the uic start for the plates to settle,
and the ring's frequency is read in two windows that must agree within
0.02%. The 12 cycles of the duty cycle start after the same wait.

| Corner | Code | Frequency (GHz) | duty_pct | Buffer power (mW) |
|---|---|---|---|---|
| tt | 6 | 7.90 | 48.3 | 0.147 |
| ss | 1 | 8.03 | 49.2 | 0.133 |
| ff | 14 | 7.61 | 48.7 | 0.168 |

Before the plate bias the same bench gave 49.0% at tt, 51.6% at ss and 48.9%
at ff. The bias loads each ring node with a small conductance, which lowers
the swing on o1 by about 3% and moves the duty cycle down by 0.2 to 2.3
points. The tt figure is now 0.3 points inside the 48% limit, so the skew has
little room on that side. The duty cycle depends on the ring's swing, and a
change of the ring's headers or of its plate bias must be followed by a rerun
of this bench.

The CPU time of the bench went from 28 s at tt, 23 s at ss and 28 s at ff to
72 s, 61 s and 72 s, because every run now waits for the plates.

The fixed input stage left the duty cycle at 44.8% at ss_cold and 47.4% at
ff_passive_high (range-crossings.md, section 3.2). The buffer now couples o1
through 2 fF into a self-biased inverter and drives a balanced slvt chain
whose last pull-up is 20% stronger (outbuf-duty-crossings.md).
`signoff sim signoff/mazclk.toml outbuf --corner tt,ss,ff -j 2` gives the
figures in the table below, which supersede the second table above.

| Corner | Code | Frequency (GHz) | duty_pct | Buffer power (mW) |
|---|---|---|---|---|
| tt | 6 | 7.90 | 50.1 | 0.128 |
| ss | 1 | 8.03 | 50.1 | 0.115 |
| ff | 14 | 7.61 | 50.1 | 0.146 |
