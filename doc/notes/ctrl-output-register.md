# Controller: the OUTPUT register and qen

The controller drives the quarter-rate output's enable qen from register
OUTPUT (address 5, bit 0 QEN, reset 0). qen is the output of one clk_ref
flip-flop in `rtl/mazclk_regs.sv` with no gate after it, and it is reset
with the rest of the reference domain. A write of OUTPUT is taken on the
reference edge that samples the strobe, and it touches no other register and
no state of the sequencer. The failures met while it was added are given
below.

## 1. Unknown qen passed the Icarus case

The first version of the output_mode case in `tb/ctrl_tb.sv` compared qen
and the other outputs with `==` and `!=`. An unknown qen makes such a
comparison unknown, and `if` treats that as false, so the case would have
passed a qen that was never reset. The case and the register checks now
compare with `===` and `!==`.

## 2. The loop deck records neither qen, s nor bias_en

The behavioural deck of `bench/behave.tcl` records the band, trim and force
codes and the four status flags, which is all that the other cases read.
The run that serves case 9 of the logic bench (cold_ch3) adds a DAC bridge
for qen and s2 to s0 to its deck and writes them with bias_en to a second
table, `cold_ch3.words.dat`, on the same time points. The analysis rejects
a words table whose time points differ from its run's.

## 3. Channel writes strobed twice

`behave::run` settles a run and `behave::deck` settles it again, and each
pass added the channel writes to the register writes. The reg_write source of
every run with a channel write therefore repeated each strobe, and ngspice
warned of non-increasing PWL time points. The repeat was the same write, so
no case failed on it. `behave::settle_run` now empties the channel writes
once it has taken them into the register writes, so a run settled twice
strobes each write once.
