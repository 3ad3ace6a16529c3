# Relock at every pair

The relock row was judged on one write, channel 2 to its neighbour in the
same band, while the phase margin that relock follows is least at other lock
points. The model bench now judges every one-channel write between two
channels that share a band, both ways, at every lock point that a
calibration or a write can set, and runs the worst on the behavioural loop
with the controller.

## 1. Method

The bench takes the reach of every channel as the pm bench does
(`blocks::band_search`, `blocks::trim`, `blocks::reach`): the band that each
channel's calibration picks, its trim code, and the channels that a write
can bring onto that band with the code the trim law gives. Each write
between neighbouring channels that one calibration keeps in its band is a
pair, keyed by band and by the codes on both sides, so one write reached
from two calibrations with other codes counts twice.

Every pair runs on the pulse-by-pulse loop (`mazclk.relock sampled`,
`mazclk.sampled.write_edges`): the detector's edges are solved cycle by
cycle on the band's fitted tuning table, the filter is carried in its
eigenmodes between edges, and the new trim code arrives 21 reference cycles
after the last feedback edge of the old ratio, as the controller's rescaler
sets it. The relock is read with the behavioural bench's own measure
(`mazclk.behave.settle`). `mazclk.relock worst` names the longest, with
ties to the lowest pair, and fails on a missing, repeated or garbled figure
(tests/test_relock.py).

The worst pair then runs on the behavioural loop with the controller in
d_cosim, from reset: the calibration that sets the pair is written while
the first calibration runs, one-channel writes walk to the pair's start
channel, and the last write is the pair's. The row reads that last relock.
The pulse-by-pulse loop is run again at the codes that the controller set,
because the behavioural calibration counts on the fitted ring and can land
one trim code from the transistor block runs.

## 2. Results

The figures below are from the CI run of commit 6c555ce, with the band
drivers in the vco (model on schematic block runs). The column before is the
channel-2 pair that the row judged in the CI run of 7727fef.

| Corner | Pairs | Worst pair | Codes set by the controller | vctrl (V) | Pulse-by-pulse (ns) | Behavioural relock_ns | Before, channel 2 pair (ns) |
|---|---|---|---|---|---|---|---|
| tt | 20 | band 8, channel 1 to 0, calibrated on 0 | trim 7 to 7 | 0.286 to 0.331 | 497 | 497 | 493 |
| ss | 14 | band 3, channel 2 to 1, calibrated on 1 | trim 13 to 13 | 0.189 to 0.263 | 757 | 757 | 729 |
| ff | 26 | band 15, channel 2 to 3, calibrated on 1 | trim 8 to 8 | 0.295 to 0.228 | 453 | 449 | 289 |

Every corner meets the row (at most 1000 ns). At ff the worst pair is a
write down to the lowest vctrl of band 15, where Kvco falls to 3.1 GHz/V,
and it relocks 160 ns later than the channel-2 pair. At ss the worst is the
write up from 0.189 V, the lowest lock vctrl in reach. The behavioural loop
and the pulse-by-pulse loop agree within 1% at the controller's codes. A run
of the same bench on the vco without drivers (`signoff sim
signoff/mazclk.toml model --corner tt,ss,ff -j 3`, working tree of commit
ff071ee with this change) gave the same worst pairs and relocks, with 28
pairs at ff and the controller's codes 7 to 6 at tt, where its behavioural
calibration counted one code from the transistor block runs.

The bench took 567, 580 and 611 s of CPU at tt, ss and ff in that CI run,
against 12.1 to 13.2 minutes in the run of 7727fef on a machine about 2.3
times slower: the reach adds 65 to 108 s and the cold lock of channel 2 runs
on its own where the worst pair is calibrated elsewhere (88 to 93 s), and the
pulse-by-pulse pairs take 2 s.
