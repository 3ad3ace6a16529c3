# Loop start at the slow corner

In the loop bench at ss (`signoff sim signoff/mazclk.toml loop --corner ss`,
band 2, preset 0.272 V, trim code 14) vctrl rose to 0.38 V within the first
10 ns, before the first reference edge could act, and the phase error grew
from the set 40 ps to 430 ps. The loop then settled, but was still off by 10
to 20 ps at the end of the 200 ns run (lock error 47.5 ps, static phase error
22.8 ps). At tt and ff the same start gave no rise.

A 3 ns run of the start at ss showed DN high from 163 ps on. The lock deck
started the fb flip-flop of the detector with dn_x high while fb (fdiv) starts
high, which is the state of a flip-flop that has just taken an fb edge, so it
evaluated at once and set DN. At tt and ff fdiv fell before that happened. The
flip-flop now starts with dn_x low, the reset state for a high clock.

With that fixed, the ss run starts cleanly, but the loop settles slowly: the
error rose to 73 ps and fell only to 19 ps by 200 ns (lock error 44.4 ps,
static phase error 29.9 ps over the last 25 cycles). That is the low loop gain
of loop-model-agreement.md, and it keeps lock and static phase error unmet at
ss.
