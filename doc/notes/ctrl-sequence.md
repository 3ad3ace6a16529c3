# Controller sequence, registers and bench

The controller `mazclk_ctrl` (rtl/) selects the ring's band, trims the pump
current for that band and reports lock. It is synthesisable SystemVerilog with
an asynchronous reset on every register. The clock-domain crossings are
described in ctrl-crossings.md. The port `force` is a SystemVerilog keyword, so
the RTL declares it as the escaped identifier `\force `, which keeps the port
name `force` in a netlist.

## 1. Modules

The table gives each module and its function.

| Module | Function |
|---|---|
| mazclk_ctrl | top level, one reset synchroniser for each clock |
| mazclk_sequencer | bias settling, the seven count windows, release, lock wait, restarts, rescale after a channel write |
| mazclk_bandsearch | 4-bit binary search from code 8 and the neighbour window |
| mazclk_trim | vcal_lo and vcal_hi counts, trim code, fail flag, scaling of the counts on a channel write |
| mazclk_trimlaw | trim law and band reach from two counts (combinational) |
| mazclk_rescale | count·Ncal/Nnew, one quotient bit a cycle |
| mazclk_lockdet | lock on four equal windows, loss of lock on the running difference |
| mazclk_regs | register map, override multiplexers, s launched on the falling edge |
| mazclk_calcount | cal_clk window counter with its stop-and-read handshake |
| mazclk_fdivcount | Gray-coded fdiv count sampled on the falling reference edge |
| mazclk_sync, mazclk_reset_sync | two-flop synchroniser, reset synchroniser |

## 2. Calibration sequence

Calibration starts when enable is set (it is set at reset), and again on a
start write, on a channel write during calibration or after a failed one, on
loss of lock, and when a new channel leaves the band's reach. The table gives
the phases in reference cycles, counted from the edge on which bias_en rises or
the restart is taken.

| Phase | Cycles | force | Window target |
|---|---|---|---|
| bias settling | 32 | 10 (vcal_mid) | |
| band search, five windows | 5 × (8 + 32) | 10 | 112 |
| trim at vcal_lo | 8 + 128 | 01 | 448 (reach) |
| trim at vcal_hi | 8 + 128 | 11 | 448 (reach) |
| settling at vcal_mid | 8 | 10 | |
| release | 512 in total | 00 | |

Each 8-cycle gap runs from the end of one window to the start of the next and
contains the handshake read of the previous count. The band code changes at the
read, and a window never starts less than four cycles after the band moved. The
force level changes at the end of the window, so vctrl always has the full
eight cycles. With cal_clk above about 375 MHz the release falls exactly 512
cycles after bias_en. If the trim fails, the sequence stops with cal_done and
cal_fail set, bias on and force held at vcal_mid.

## 3. Band search

The search sets bit 3 to bit 0 in turn from code 8. A window whose count
reaches 112 keeps its bit, because the band is fast enough and a higher code
(a lower frequency) can be tried. The code above the result was always a failed
trial, so both counts of the pair are known after four windows. The fifth
window counts the neighbour code + 1 afresh, or the result itself where the
result is code 0 (never a trial) or code 15 (no neighbour). The code whose
count is nearer 112 is kept, and a tie keeps the lower code.

## 4. Trim law and reach

With c_lo and c_hi the 128-cycle counts at vcal_lo and vcal_hi and
Δ = c_lo − c_hi, the code is clamp(round(M/Δ) − 16, 0, 31) with M = 1045 (the
parameter TRIM_M of mazclk_ctrl). The rounding is half up, computed as
floor((2M − 31Δ)/(2Δ)) in five restoring steps. Calibration fails when Δ ≤ 0,
when round(M/Δ) − 16 leaves 0 to 31, or when the target 448 lies outside the
counts extended outward by Δ/3, which is tested exactly as
3·c_hi − Δ ≤ 1344 ≤ 3·c_lo + Δ.

## 5. Channel writes

A channel write launches s on the next falling reference edge. During
calibration it restarts calibration. After a successful calibration both
counts of the calibration are scaled to (c·Ncal + ⌊Nnew/2⌋)/Nnew, where Ncal
is the divide ratio at which they were counted, rounded to nearest with halves
up, and the trim code is derived again from the scaled Δ by the same law. The
calibration's counts and Ncal are kept, so every write scales from them and a
sequence of writes gives the code of one write (trim-write-counts.md). Calibration restarts only when the target leaves the scaled, extended
reach (or the scaled Δ is not positive), and otherwise the clamped code is
applied with lock and its running difference left untouched. The scaling takes
about 20 cycles. A write that arrives during the scaling is scaled in turn once
the first has finished.

## 6. Lock and loss of lock

After release the lock detector counts fdiv cycles in 32-cycle windows and
asserts lock after four consecutive windows of exactly 32. From lock on, it
keeps reference cycles minus fdiv cycles since lock, and a difference of ±2
asserts loss of lock. The sequencer then sets lol and recalibrates from bias
settling. lol stays set until the next lock. There is no time-out on the lock
wait, so a loop that never locks waits with cal_done set and lock low.

## 7. Registers

The register map is listed below. Addresses 5 to 7 read zero and ignore writes.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CHANNEL | [2:0] channel | 2 | read and write, writes above 4 ignored |
| 1 | CTRL | 0 enable, 1 start, 2 band override, 3 trim override | 0x01 | read and write, start self-clears and reads 0 |
| 2 | BAND | [3:0] override value | 8 | write sets the override value, read gives the band in use |
| 3 | TRIM | [4:0] override value | 16 | write sets the override value, read gives the trim in use |
| 4 | STATUS | 0 lock, 1 lol, 2 cal_done, 3 cal_fail | 0 | read only |

## 8. Bench

`tb/ctrl_tb.sv` closes the controller around a behavioural loop in Icarus. The
ring is linear in vctrl on each band, with the code-0 frequency at vcal_mid,
a ratio of 0.94 between bands and one Kvco for every band. cal_clk and fdiv
are derived from it through N = 28 + s. Under force, vctrl settles to the
forced level with 4 ns, and once released it settles with 20 ns to the value
that gives N·fref, pulled by 4% of frequency for each cycle of phase error. It
stops at the pump's rails (0.10 and 0.60 V unless a case moves them). Each case
starts from reset, so each can be run alone in another loop. The cases and
their settings are given below, with the nominal settings 250 MHz, a code-0
frequency of 11.3 GHz and Kvco = −4 GHz/V unless the table says otherwise.

| Case | Settings and event | Checks |
|---|---|---|
| cold_lock_ch0 to ch4 | cold start on each channel | release at 512, lock, band nearest the target within 2 counts, trim within the law for Δ ± 2 counts, loop gain within ±20%, lock vctrl in 0.20 to 0.45 V |
| far_reference_low, far_reference_high | reference 100 and 450 MHz | cal_done and cal_fail, no release, no lock |
| write_during_trim | channel 3 written 300 cycles into calibration | restart at once, release 513 cycles after the write, trim for N = 31 |
| write_inside_reach | lock on channel 1, then channel 2 | no restart, lock and no lol for 600 cycles, band kept, trim for N = 30 |
| two_writes | lock on channel 1, then channels 2 and 3 back to back | as above, trim for N = 31 |
| write_outside_reach | lock on channel 0, then channel 4 | restart, new band, lock |
| loss_of_lock_0p8pct | lock on channel 2, then the low rail moved so the ring stops 0.8% short | lol within 300 cycles, recalibration, relock once the rail is restored |
| loss_after_write | low rail 0.8% short of channel 1 on band 8, lock on channel 0, then channel 1 | no restart at the write, vctrl at the rail before lol, lol within 300 cycles of the write, relock on another band |
| trim_kvco3.1_n28, n32; trim_kvco6.0_n28, n32 | Kvco −3.1 and −6.0 GHz/V, channels 0 and 4 | as cold lock |
| band_boundary_above, below | ring scaled so channel 2 lies 2% above or below the boundary of codes 6 and 7 | the nearer code kept |
| code0_upper_half | code-0 frequency 7.6 GHz, channel 4 (between the code-0 counts at 0.25 and 0.20 V) | code 0, no cal_fail, lock |
| registers | after lock | channel limit, STATUS, start restarts and self-clears, overrides on the outputs and read back |
| channel_launch | whole run | s changes only on falling reference edges |

The results of one run (Icarus 13.0, behavioural loop model, 1.6 s of CPU) are
below. The trim code is given with the law applied to the model's exact counts.

| Case | Release (cycles) | Band | Trim (law) | Loop gain error | Other |
|---|---|---|---|---|---|
| cold_lock_ch0 | 512 | 8 | 11 (11) | −0.8% | lock 128 cycles after release |
| cold_lock_ch2 | 512 | 7 | 14 (13) | +2.9% | |
| cold_lock_ch4 | 512 | 6 | 15 (15) | −0.4% | |
| trim_kvco3.1_n32 | 512 | 6 | 26 (24) | +4.6% | |
| trim_kvco6.0_n32 | 512 | 6 | 4 (5) | −3.6% | |
| far_reference_low | | 15 | | | cal_fail |
| far_reference_high | | 0 | | | cal_fail |
| loss_of_lock_0p8pct | | 7 | | | lol 191 cycles after the fault |
| loss_after_write | | 8 to 7 | | | lol 181 cycles after the write |
| write_outside_reach | 535 after the write | 8 to 6 | 15 (15) | | |

All 22 cases passed. `tb/datapath_test.sv` checks the trim law against real
arithmetic for count pairs from a difference of −40 to 120 over the whole count
range (Δ ≤ 0 included), and the count scaling for every pair of N over the
count range, saturation included. All 35828 checks passed. A one-off mutation run on copies of the RTL (not kept in
the repository) showed that the bench fails on each of ten planted slips: no
neighbour window, loss at ±3, reach not extended, s on the rising edge, no
restart outside the reach, channel writes ignored during calibration, no
rescale, M = 1245, a band target of 118 and a 31-cycle window.
