# vco bench: step by band, reverted

To cut the CPU time of the vco bench, its step ceiling was set from each
band's period bound (at least 50 steps in the band's shortest period, 1 ps
for code 0). In the CI run of commit f0c1372 the bench ran in 1.8 and 2.5
minutes at tt and ff, against 5.5 and 5.3 before, with the band rows within
0.1% of before. At ss the transient of code 13 stopped at 4.09 ns with
"Timestep too small" on node vctrl, at the edge of the first vctrl step.
The deck's retry with a 0.8 ps step then never took effect: the same
transient ran again with the same 786 points and the same stop, and the
retry flag that should end the deck after a second failure stayed unset, so
the deck looped until signoff's 30-minute time-out and the band rows had no
value at ss.

The change was reverted, so the bench steps at 1 ps again, as in every CI run
before, and its retry path is never reached. Before the step is raised again,
the retry path must be mended and tried by forcing a failure, because the
`let` lines that set the retry's step and flag inside the failed transient's
plot did not change the vectors that the loop reads.
