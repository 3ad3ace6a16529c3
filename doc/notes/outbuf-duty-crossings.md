# outbuf: duty cycle at the crossings of the ranges

The output buffer now slices ring node o1 through a coupling capacitor at the
trip point of a self-biased inverter, which drives a chain of three slvt
inverters into the serializer load (one kit INVx8_ASAP7_75t_R and 8 fF). The
duty cycle at the load is 49.9 to 50.3% at the three signed-off corners and at
the four crossings of `bench/crossings.toml`, where the former buffer gave
44.8 to 49.4%. Every figure in this note is from the schematic netlist.

## 1. Cause

The former buffer (outbuf-duty-cycle.md) fed o1 straight into a fixed rvt
inverter. The ring is lightly starved, so o1 swings from about 0 V to a peak
of 0.48 to 0.56 V that moves with the band code, the temperature and the band
capacitors, while the inverter switches at a fixed level. The share of the
cycle that o1 spends above that level therefore moved with the band, and the
skewed chain behind the stage corrected it by a delay difference set for the
signed-off corners, with 0.3 points of margin at tt. One-off runs of the
outbuf bench's deck at fixed codes gave the former buffer 43.7 to 49.3% over
codes 0 to 15 at ss_cold and 46.3 to 55.9% at ff_passive_high (section 6).

## 2. Design

The devices are given in the table below. Every net carries its wire load
(cwire), as before.

| Device | Value or model | Fins (P/N) | Between | Role |
|---|---|---|---|---|
| C1 | 2 fF × cscale | | in, a | blocks the ring's DC level |
| R1 | 200 kΩ × rscale | | x1, a | holds a at the first stage's trip point |
| N1, N2 | rvt | 2/2 | a to x1 | self-biased slicer |
| N3, N4 | slvt | 4/4 | x1 to x2 | balanced, taper of two |
| N5, N6 | slvt | 12/12 | x2 to x3 | balanced, taper of three |
| N7, N8 | slvt | 48/40 | x3 to out | pull-up 20% stronger, into the serializer load |

R1 carries no current on average, so the mean of a equals the mean of x1 and a
sits at the first stage's own trip point whatever the level of o1. C1 passes
80 to 89% of the swing of o1 to a (0.43 V of 0.50 V at tt, code 6). The first
stage keeps the size of the former input stage so that the load on o1 stays
close to the former one (section 5). The three stages behind it are balanced
except for the last pull-up, which moves the duty cycle from 49.3 to 50.1% at
tt.

The bias of a was read cycle by cycle after a uic start at ss_cold, where
rscale = cscale = 1.2 give the slowest R1·C1 (0.58 ns). It settles with a time
constant of about 0.3 ns, because the stage's own gain speeds the loop, and
lies within 1 mV of its final 0.327 V from 1.5 ns on. The bench reads the duty
cycle 6.5 ns after the start, so `bench/outbuf.sp` is unchanged. With R1 at
400 kΩ the bias took about 3 ns to come within 1 mV, and at 100 kΩ about 0.8
ns. The ring's period in each of the first 60 cycles was within 0.02 ps of the
period with the former buffer, so the settling does not disturb the ring
readings of the other benches, which start 1 ns after a uic start.

## 3. Designs tried

The designs tried are given in the table below as duty_pct. The first and last
rows are from the outbuf bench. The other rows are one-off runs of the bench's
final transient at the code that the bench picks at each corner, with 6.5 ns
of settling, which the repository does not repeat. These runs gave the bench's
figures exactly for the first and last rows.

| Buffer | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| Former: fixed rvt stage, skewed slvt chain | 48.3 | 49.2 | 48.7 | 44.8 | 48.1 | 49.4 | 47.4 | 0.119 to 0.175 |
| AC-coupled, balanced chain, last stage 40/40 | 49.3 | 48.9 | 49.4 | 49.3 | 49.2 | 48.9 | 49.5 | 0.100 to 0.145 |
| As above, third stage 14/10 | 47.3 | 46.2 | | | | | | |
| AC-coupled, last stage 48/40 (kept) | 50.1 | 50.1 | 50.1 | 50.3 | 49.9 | 50.0 | 50.2 | 0.104 to 0.151 |

The coupling alone brought all seven corners within 0.6 points of each other.
Skewing the third stage moved the duty cycle the wrong way and by more than a
point at ss, so the skew was placed on the last pull-up instead. C1 from 1 to
4 fF and R1 from 100 to 400 kΩ changed the duty cycle by less than 0.2 points
(section 5).

## 4. Results

The outbuf bench was run at the signed-off corners and at the crossings:

```
signoff sim signoff/mazclk.toml outbuf --corner tt,ss,ff -j 2
signoff sim bench/crossings.toml outbuf --corner ss_cold,ff_hot_low,ss_passive_low,ff_passive_high -j 2
```

Both reported the duty_cycle row met. The figures are given in the table
below, with the former buffer's duty cycle for comparison.

| Corner | Code | Frequency (GHz) | duty_pct | Former duty_pct | Buffer power (mW) |
|---|---|---|---|---|---|
| tt | 6 | 7.896 | 50.10 | 48.3 | 0.128 |
| ss | 1 | 8.030 | 50.06 | 49.2 | 0.115 |
| ff | 14 | 7.611 | 50.06 | 48.7 | 0.146 |
| ss_cold | 3 | 7.709 | 50.27 | 44.8 | 0.104 |
| ff_hot_low | 8 | 7.521 | 49.94 | 48.1 | 0.124 |
| ss_passive_low | 2 | 7.566 | 49.99 | 49.4 | 0.109 |
| ff_passive_high | 10 | 7.887 | 50.16 | 47.4 | 0.151 |

The buffer draws 12 to 14% less than the former one at the same corner. Its
chain has 124 fins against the former 154.

## 5. Load on o1

The load was compared by the ring's frequency at the same code with each
buffer, in one-off runs of the bench's final transient. The shifts are given
in the table below. Every one is below 0.03%.

| Corner | Code | Former (GHz) | Now (GHz) | Shift (%) |
|---|---|---|---|---|
| tt | 6 | 7.89528 | 7.89625 | +0.012 |
| ss | 1 | 8.02961 | 8.02967 | +0.001 |
| ff | 14 | 7.60958 | 7.61068 | +0.014 |
| ss_cold | 3 | 7.70834 | 7.70876 | +0.005 |
| ff_hot_low | 8 | 7.51944 | 7.52110 | +0.022 |
| ss_passive_low | 2 | 7.56350 | 7.56573 | +0.029 |
| ff_passive_high | 10 | 7.88612 | 7.88649 | +0.005 |

At tt the ring ran at 7.90090 GHz with only the 0.15 fF wire load in place of
the buffer, and 1 fF more on o1 lowered the former figure to 7.86212 GHz. On
that scale the former buffer's gates weighed as 0.17 fF and the new stage
weighs as 0.14 fF.

The charge that each buffer draws from o1 tells a different story. The mean of
the input current's magnitude over 12 cycles, divided by twice the frequency
and the swing of o1, gives 0.37 fF for the former buffer and 0.50 fF for the
new one (both with the 0.15 fF wire, tt, code 6). The table below gives the
variants that were run to close that gap.

| C1 (fF) | Stages 1 to 3 (fins) | R1 (kΩ) | Ring at tt (GHz) | Input charge (fF) | duty_pct at tt |
|---|---|---|---|---|---|
| 1 | 2, 4, 12 | 200 | 7.89626 | 0.46 | 50.12 |
| 1.5 | 2, 4, 12 | 200 | 7.89624 | 0.48 | 50.11 |
| 2 (kept) | 2, 4, 12 | 200 | 7.89625 | 0.50 | 50.10 |
| 3 | 2, 4, 12 | 200 | 7.89628 | 0.51 | 50.09 |
| 4 | 2, 4, 12 | 200 | 7.89632 | | 50.09 |
| 1 | 1, 3, 10 | 200 | 7.89885 | 0.38 | 50.08 |
| 1.5 | 1, 3, 10 | 200 | 7.89902 | 0.39 | 50.09 |

A one-fin first stage matches the former charge within 3 to 6% but moves the
ring 0.05% faster, four times the shift of the kept design, because the ring's
frequency depends on when in the cycle the charge is drawn, not only on its
total. The benches read the ring's frequency, so the kept design is the one
closest to the former load as they see it. R1 also moves the ring slightly. At
ss_cold the period was 129.648, 129.726 and 129.772 ps with R1 at 100, 200 and
400 kΩ, against 129.733 ps with the former buffer.

## 6. Band code

The duty cycle over the band codes is given in the table below, from one-off
runs of the bench's final transient at 0.325 V, lengthened for the slow codes.

| Crossing | Code | Ring (GHz) | Former duty_pct | duty_pct |
|---|---|---|---|---|
| ss_cold | 0 | 9.67 | 49.3 | 50.5 |
| ss_cold | 5 | 6.47 | 43.9 | 50.1 |
| ss_cold | 10 | 4.32 | 43.7 | 49.7 |
| ss_cold | 15 | 3.18 | 43.8 | 49.4 |
| ff_passive_high | 0 | 14.49 | 55.9 | 50.8 |
| ff_passive_high | 5 | 10.85 | 50.2 | 50.5 |
| ff_passive_high | 10 | 7.89 | 47.4 | 50.2 |
| ff_passive_high | 15 | 5.98 | 46.3 | 49.9 |

The run at code 15 and ss_cold was too short for the ring's second reading
window, so its frequency is read from the first window alone. Its duty cycle
was read on 12 full cycles like the others.

## 7. CPU time

The CPU time of each run of the outbuf bench is given in the table below in
seconds, as the time from the start of the run to the last write of its log.
The commands took 213 s and 353 s of user and system time, which the sums
match.

| Corner | Former | Now |
|---|---|---|
| tt | 72 | 65 |
| ss | 61 | 63 |
| ff | 72 | 84 |
| ss_cold | 90 | 84 |
| ff_hot_low | 102 | 90 |
| ss_passive_low | 102 | 87 |
| ff_passive_high | 96 | 91 |

The spread follows the load of the machine more than the buffer. The bench's
deck at ff, run once with each netlist side by side, took 90.4 s with the
former buffer and 91.3 s with the new one.
