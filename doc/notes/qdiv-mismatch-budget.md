# Quarter-rate output: the mismatch budget

The mismatch row (quarter_phase_error_run, at most 4.0 ps, worst of 30 seeds
at tt) is budgeted as a nominal error at tt of at most 1.0 ps plus 2.3 σ, so
the total σ of a spacing must stay under 1.2 ps. The output buffer's slicer
sets the half-rate high time, and every spacing carries it in full, so the
buffer alone was run first.

## 1. The 2-fin slicer took all of the σ

A scratch run of 30 seeds at tt and 8 GHz (band 6, 0.30 V), with 20 mV over
the root of the fin count on every device of the output buffer alone, gave
1.12 ps σ of the half-rate high time and a worst quadrature error of 2.94 ps,
against 0.6 ps for the half of the σ budget that the buffer may take. The
self-bias holds the slicer's input at the slicer's own trip point, so x1
sits at that trip point while the second stage switches at its own, and the
offset between the two trip points moves both edges of x1's crossing. Twelve
seeds with only the slicer varied gave 1.17 ps σ, and twelve with only the
later stages varied gave 0.56 ps.

## 2. Fix

The first two stages were scaled together, so that x1's slope stays the
same, and the coupling capacitor with them, so that the slicer still sees
85% of the ring's swing, with R1 scaled down to keep the 0.4 ns time
constant. The table gives twelve seeds of each size (scratch runs, tt).

| Slicer | Second stage | Third stage | C1 | R1 | Buffer σ (ps) | Ring at the point (GHz) |
|---|---|---|---|---|---|---|
| 2 | 4 | 12 | 2 fF | 200 k | 1.17 (30 seeds: 1.12) | 8.0506 |
| 6 | 12 | 24 | 6 fF | 67 k | 0.63 | 8.0487 |
| 8 | 16 | 24 | 8 fF | 50 k | 0.54 | 8.0480 |
| 12 | 24 | 32 | 12 fF | 33 k | 0.44 | 8.0466 |

The last size is built. The ring's frequency moves by 0.05%, because o1 sees
the coupling capacitor in series with the slicer's gate, so the vco bench's
rows barely move. The buffer's own power rose from 0.13 to 0.20 mW at tt (outbuf bench),
since the self-biased slicer draws its crossover current all the time.
The output buffers of qdiv went from 2 to 4 fins in their first stage at the
same time, which took the spread of all three cells from 0.95 ps σ over the
q0-to-q90 spacing to about 0.9 ps in scratch runs.

## 3. Result

In the CI run of commit 451bc2f the qdiv_mismatch bench (tt, 30 seeds, every
device of outbuf, qclk and qdiv varied) gave a worst quadrature error of
2.47 ps (seed 26), a nominal error of 0.15 ps, 0.87 ps σ of the q0-to-q90
spacing and 0.45 ps σ of the half-rate high time, which is the buffer's own
30-seed figure. The worst duty error over the seeds is 1.47%. The seeds' phase errors are the
largest of four spacings, so the worst of 30 lies near 2.8 σ rather than
2.3 σ.
