# loop: ring in the loop read through the coupled buffer

The loop bench reads the ring's frequency at the preset from 17 to 20 rising
edges between the start of the first-edge deck and the first feedback edge,
and fails unless the two halves agree within 0.05%. After the output buffer
was AC-coupled (outbuf-duty-crossings.md), the CI run of commit 435db79
stopped the loop bench at every corner:

```
the ring at the preset has not settled: 7.47271 and 7.5014 GHz in two windows
```

(7.469 and 7.501 GHz at ss, 7.487 and 7.501 GHz at ff). The deck read the
edges of clk_out. It starts from an operating point with o1 held at 0 V by
its .ic line, so the coupling capacitor starts charged to the first stage's
trip point and recharges to the mean of o1 over the first nanosecond. While
it does, the slicing level moves along the edge of o1 and the first periods
at clk_out read 135.6, 134.6 and 134.0 ps before they settle at 133.3 ps (tt).

The deck now reads the rising edges of o1 at half the supply, which is inside
the ring's swing at every corner and is the level at which the block runs
read the ring. The same deck at tt, with only that change, gave periods of
133.30 to 133.31 ps from the third edge on. The lock run is not affected: it
reads clk_out only for the plot, 200 ns after its start.
