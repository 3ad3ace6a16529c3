# Controller clock-domain crossings

The controller `mazclk_ctrl` runs on the reference clock except for two
counters. The calibration counter runs on cal_clk and the fdiv cycle counter
runs on fdiv. Each domain has its own reset synchroniser (`mazclk_reset_sync`),
which asserts with rst_n at once and releases after two edges of its own clock.
A clock that never runs keeps its domain in reset, which leaves the
calibration counter frozen at zero and the fdiv count still.

## 1. Domains

The table lists the three domains and the logic in each.

| Domain | Clock | Frequency | Logic |
|---|---|---|---|
| reference | clk_ref | 250 MHz | registers, sequencer, band search, trim, lock detector; s on the falling edge |
| calibration | cal_clk | fvco·7/(2N), 875 MHz at the target, at most 1.89 GHz (15.12 GHz at ff over 8) | 12-bit window counter, request synchroniser, frozen flag |
| feedback | fdiv | fvco/N, 250 MHz in lock | 8-bit binary and Gray counters |

## 2. Calibration counter

The reference side raises `request` for the length of the window (32 or 128
reference cycles) and then drops it. Two cal_clk flops carry it across as
`run`. The counter restarts at 1 on the first cal_clk edge with `run` high, so
every window starts on a cal_clk edge, and it stops on the first edge with
`run` low. Both ends of the window pass the same synchroniser, so the counted
interval equals the request's length within one cal_clk period, which is one
count.

One cal_clk edge after the count has stopped, `frozen` rises, and two
reference flops bring it back as the acknowledge. The reference side reads the
count only while that acknowledge is high and only after it has seen the
acknowledge low during the same window, so a stale acknowledge from the
previous window is never taken. The count cannot change again until the next
request, and the reference side raises that only after the read. Every bit of
the 12-bit bus is therefore steady when it is sampled, and the bus needs no
synchroniser of its own.

At 875 MHz, `frozen` rises within three cal_clk periods (3.4 ns) of the falling
request, and the count reaches the sequencer three or four reference cycles
after the window ends. The eight cycles between windows contain this read. The
band code moves at the read, and the next window starts eight cycles after the
previous one ended, or four cycles after the band moved if the read came late.
With cal_clk above about 375 MHz the read takes at most four cycles, so the
calibration takes exactly 512 reference cycles from bias_en to release. A
slower cal_clk lengthens each affected gap by the extra cycles.

If no acknowledge arrives within 15 reference cycles of the window's end
(cal_clk stopped, or below about 60 MHz), the count reads as zero. A dead ring
therefore looks like a band that is too slow and ends in cal_fail instead of
hanging the sequence. A restart drops the request at once, and the next window
starts only when the counter is idle with the acknowledge high.

## 3. fdiv count

The fdiv cycle count runs in Gray code on fdiv and is sampled on the falling
reference edge by two flops. Three facts make this safe.

1. Only one bit changes on each fdiv edge, so a sample taken during a change
   reads either the old or the new count, never a distant value. Several
   increments between samples do no harm while they stay under half the
   8-bit range, which holds for fdiv below 128 times the reference.
2. In lock the detector aligns the rising fdiv edge with the rising reference
   edge, so the falling edge samples half a period (2 ns) away from every fdiv
   edge, and the first flop does not go metastable.
3. Out of lock the second flop gives the first one a full reference period to
   resolve before the count is used.

The rising-edge logic reads the binary value half a cycle after the second
flop. The lock detector uses only differences of this count (the fdiv cycles
in a 32-cycle window, and reference cycles minus fdiv cycles since lock), so
the pipeline delay of the sampling cancels.

## 4. Constraints for the flow

The cal_clk and fdiv domains are asynchronous to clk_ref. The count bus from
the calibration counter to the reference side is held steady by the handshake
and can be a false path. The Gray bus must reach the first falling-edge flops
with a skew under one fdiv period (4 ns), so it needs a maximum-delay
constraint rather than a false path. The path from the falling-edge flops to
the rising-edge logic, and from the falling-edge s flops, are half-cycle paths
of 2 ns.

## 5. Other outputs

The swallow count s is launched from falling-edge flops, so it is steady for
half a period either side of the counters' reload, which sits near the rising
edge in lock. The band, trim and force words and bias_en leave reference-domain
flops (band and trim through the override multiplexers) as static levels to the
analog blocks. Register writes in the first two reference cycles after reset
release are ignored, because the reference domain is still held by its reset
synchroniser.

## 6. What was run

The crossings rest on the reasoning above. The Icarus testbench
`tb/ctrl_tb.sv` exercises both with a behavioural loop whose cal_clk and fdiv
are asynchronous to the reference at every case, and the controller passes
`yosys -p 'read_slang rtl/*.sv --top mazclk_ctrl; synth -top mazclk_ctrl; check -assert'` with no latch. No formal clock-domain-crossing tool and no
metastability injection were run.
