# Divider: channel write against the reload

## 1. Design

The swallow counter holds four flops, t0 to t3, which take the thermometer
decode of s[2:0] at the reload and then shift it out on mc, one prescaler
cycle at a time. The reload is the prescaler rise that ends the program
counter's all-zero state, and the same edge raises fdiv 44 to 75 ps later
(reload_to_fdiv_ps below). s is not registered inside the divider, so a word
is taken whole only when it is steady around that edge. The controller
launches s on the falling reference edge, and in lock the rising reference
edge sits on fdiv, so a write arrives about 2 ns after one reload and 2 ns
before the next.

## 2. Bench

`bench/divider_write.sp` clocks the corner's transistor prescaler and counters
at 7.5 GHz, the ring frequency of channel 2, through two kit inverters as in
`bench/divider.sp`, with the detector's fb input (cwire 0.30 fF) on fdiv. Each
s bit is driven by a kit INVx1 from a 20 ps ramp. A first run with channel 2
held finds the second fdiv rise and the prescaler rise before it. The second
run starts identically and writes one word in every divided period on a
schedule computed from that edge.

The schedule is given in the table below. Write k goes to the next word of
the chain 2, 3, 4, 0, 4, 2, at a phase counted from the reload that takes the
word before it, in fractions of the divided period.

| Writes | Steps | Phases | Bits |
|---|---|---|---|
| 40 | 2 to 3, 3 to 4, 4 to 0, 0 to 4, 4 to 2, eight writes each | 1/16, 3/16 to 15/16, every step at all eight | within 4 ps, except at 1/16 and 15/16, where they are skewed by 50 ps, s2 first and s0 first in turn |

Every divided period from the second fdiv rise on is read from fdiv's rising
edges in input periods. A period passes when it equals 28 plus the word taken
at its own reload within 0.05 and lies within 28 to 32. The period before the
reload that takes a write must therefore show the old N and every later one
the new N, and a word taken partially, or one reload early or late, counts as
a bad period. A transient that stops early, a missing fdiv edge or a second
run that does not start as the first ends the deck with an error.

## 3. Results

The table gives the figures of `signoff sim` on the bench at each corner
(schematic), run from a configuration that held only this bench; the bench
now sits in `bench/design.toml` and runs with `make design
BENCH=divider_write CORNER=tt`. At about 7 CPU minutes a corner it is a
recorded run and not a CI row, since CI has no room for 21 more minutes. CPU
minutes are the user time of each run on a shared machine with a load of 5 to
8 on eight cores.

| Corner | bad_periods | periods_read | period_error_max | reload_to_fdiv_ps | CPU (min) |
|---|---|---|---|---|---|
| tt | 0 | 42 | 0.0095 | 55.4 | 7.0 |
| ss | 0 | 42 | 0.0114 | 74.9 | 6.8 |
| ff | 0 | 42 | 0.0077 | 43.9 | 7.2 |

The largest deviations come in every period of N = 32 that ends on the
reload taking 0, and the period after it is long by as much, so an fdiv edge
moves by about 1.3 ps with the words loaded. They do not follow the writes:
periods 2, 12, 22 and 32, whose writes fell at four different phases, give
the same deviation to four digits.

Each divided period costs about 10 s of CPU. A schedule of 60 writes, which
added 20 skewed writes at 1/16 and 15/16 for every step in both orders, gave 0
bad periods of 62 at tt in 11.4 minutes and was cut back to the 40 above.

## 4. A write at the reload edge

A first schedule placed every write at the reload edge itself. At tt the
write from 4 to 0 gave one period of 31, a word that is neither 4 nor 0, and
the bench counted it as a bad period. The four flops reach s through decode
paths of different depth, so a change at the sampling edge loaded 0111 into
the counter. No change to the divider can remove this, because a register
that samples a multi-bit word launched from another clock can always split it
at its sampling edge. The protection is the falling-edge launch, and the
schedule's phases were moved to odd sixteenths, 233 to 267 ps from a reload.

A one-off sweep at tt, which the repository does not repeat, placed single
writes at offsets from the reload edge (the start of the first bit's ramp
against the prescaler rise). Its results are given in the table below. A
period is whole when the word taken is the old or the new one.

| Step | Bits | Offsets taken whole (ps) | Offsets taken partially (ps) |
|---|---|---|---|
| 4 to 0 | s2 only | -60, -45, +10 | -30 (31), -15 (31), 0 (31) |
| 0 to 4 | s2 only | -30, -15, 0, +10 | -45 (29) |
| 3 to 4 | within 4 ps | -45, -30, -15, 0 | none |
| 3 to 4 | s2 first, 50 ps | -90, -60, -30, 0 | none |
| 3 to 4 | s0 first, 50 ps | -90, -30 | -60 (30) |

At the offsets tried, partial loads came only from writes that began from
60 ps before the reload edge up to the edge itself. The skewed writes at 1/16
and 15/16 in the bench end at least 160 ps before a reload or begin 230 ps
after one, and the bench took every one of them whole at ss, whose gates are
the slowest.

## 5. Open points

Writes that do not come in lock are not kept away from the reload by the
launch, for example before lock or while the loop relocks after an earlier
write, when fdiv can sit anywhere against the reference. A partial word still
gives N within 28 to 32, since the counter holds four bits, so such a write
costs at most one divided period that is up to 4 input periods (about 530 ps)
off. No bench covers that case.
