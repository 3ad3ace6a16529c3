# Loop core scaled in impedance by five

The row jitter_low (at most 1.0 ps rms from device noise at the worst lock
point, every corner) needs every noise term of the loop lower. The loop core
is scaled in impedance: widths, currents and capacitors by k, resistors by
1/k, which keeps Icp·Kvco·R1, every pole and zero and the loop's shape, while
each thermal term falls by about √k in jitter and each flicker term by about
√k, since device area grows k times.

## First k = 4, then k = 5

The plan (review item J3) takes k = 4, or k = 5 where the noise bench's worst
point at k = 4 is above 0.9 ps. At k = 4 the noise bench at tt
(`signoff sim signoff/mazclk.toml noise --corner tt`, schematic blocks, model
budget) gave 0.856 ps at the channel-2 lock point and jitter_worst_ps 0.954 ps
at band 7, channel 4, code 8, vctrl 0.200 V, where the ring's term is 0.85 ps
(the ring read at the corner's lowest lock vctrl, its noisiest point). That
is above 0.9 ps at tt already, so the core is scaled by five. The other
figures of that run at k = 4: ring 0.63, R1 0.39, R3 0.38, pump 0.20 ps at
channel 2, crossover 6.2 MHz, pushing 18.6 MHz/mV.

## What scaled, by five from the unscaled core

- vco: every device of the ring, its header, band capacitors (unit 39 fF),
  band switches, plate-bias and off-plate bias devices, five times the fins;
  the two dummy devices N21 and N22 keep their size. The ring's first stage is
  720 fins.
- cp: every device five times the fins, the pump units 7.5 uA, except the
  trim inverters, the selection inverter and the NOR gates, which drive gates
  only; every resistor a fifth (degeneration, nulling, replica resistors),
  every capacitor five times (compensation 10 pF and 5 pF).
- cpbias: the reference branch, ladder buffer and Rb (5.42 kOhm) scaled, so
  that the pump's reference is five times larger; the start-up devices N1,
  N2, N15, N16 and N19 keep their size. The ladder resistors are a fifth
  (60k, 15k, 15k, 50k).
- lpf: R1 1.72 kOhm, C1 73 pF, C2 1.5 pF, R3 at a tenth (1.5 kOhm), C3
  429 fF, so that C3 with the vco input (about 21 fF, 5/4 of the 17 fF that
  the noise bench's input deck measured at k = 4) is 450 fF, 7.5 times the old
  60 fF, and C3/C2 stays at 0.3 with the R3 pole where k = 4 put it (review
  item J4).
- pfd: its output drivers only (doc/notes/pfd-output-drivers.md).
- model: the filter of model/va/lpf.va and loop.py's DESIGN_FILTER follow
  the cell; the force resistance of lpf.va went from 1 kOhm to 200 Ohm with
  the switches, so the model's force moves C1 with the old time constant.

The prescaler input stage, the output buffer and the quarter-rate output keep
their sizes and load the ring as before.

The trim law keeps its constants: the trim codes at tt stay at 5 to 8 (the
noise bench's calibration of channels 0 to 4), because the law holds
Icp·|Kvco|/N and the pump's unit and the filter moved together.

## First runs at k = 5 (schematic blocks, `signoff sim signoff/mazclk.toml BENCH --corner C`)

| Figure | tt | ss |
|---|---|---|
| jitter at the channel-2 point (ps, model) | 0.771 | 0.812 |
| jitter_worst_ps (ps, model) | 0.859 | 0.909 |
| worst point: band, channel, code, vctrl (V) | 7, 4, 8, 0.201 | 3, 2, 14, 0.190 |
| ring term at the worst point (ps) | 0.766 | 0.811 |
| kick sign spread, largest of three readings (%) | 3.1 | 4.9 |
| vco input at the lock point (fF) | 19.3 | |

The loop bench at tt with the detector's first drivers missed
static_phase_error (5.51 ps against 5); the detector's drivers were sized
again for it (doc/notes/pfd-output-drivers.md). The model bench at tt
(`make fit`, before that) gave cold lock 2.53 us and relock 525 ns. The
figures at every corner after the drivers' change are those of the CI run
in the README.
