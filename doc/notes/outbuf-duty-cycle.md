# outbuf: duty cycle at the serializer load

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
corners. With slvt devices in the three skewed stages the same run gives
48.4% at tt, 50.7% at ss and 48.4% at ff.
