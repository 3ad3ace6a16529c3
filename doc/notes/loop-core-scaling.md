# Loop core scaled in impedance by five

The row jitter_low (at most 1.0 ps rms from device noise at the worst lock
point, every corner) needs every noise term of the loop lower. The loop core
is scaled in impedance: widths, currents and capacitors by k, resistors by
1/k, which keeps Icp·Kvco·R1, the filter's zero and second pole and the poles
and zeros inside the pump, while each thermal term falls by about √k in
jitter and each flicker term by about √k, since device area grows k times.
The filter's third pole (R3 with C3) and C3/C2 were moved on purpose, as
given in the last section.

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
- lpf: R1 1.72 kOhm, C1 73 pF, C2 1.5 pF, R3 at a tenth (1.5 kOhm) and C3
  431 fF, so that C3 with its 0.15 fF wire and the vco input (19.3 fF measured
  at tt, about 5/4 of the 17 fF that the noise bench's input deck measured at
  k = 4) is 450 fF, 7.5 times the old 60 fF. R3·C3 and C3/C2 are those of
  the k = 4 plan after review item J4 (last section).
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
figures at every corner after the drivers' change are those of the CI runs
of ed8b1f2 and 7727fef (run-history.md).

## Poles and zeros of the filter

The table gives the filter's values and time constants at tt before and
after the scaling, from xschem/lpf.sch, with C3 taken with its wire and the
vco input (4 fF before, 19.3 fF after). The corners scale every R and C of
the cell by rscale and cscale, so each time constant moves by their product
at ss and ff, the third pole a little less because the vco input does not
follow cscale.

| Figure | Unscaled | Scaled by five | Change |
|---|---|---|---|
| R1, C1, C2 | 8.6 kOhm, 14.6 pF, 0.30 pF | 1.72 kOhm, 73 pF, 1.5 pF | scaled by five |
| Zero, R1·C1 | 125.6 ns, 1.27 MHz | 125.6 ns, 1.27 MHz | kept |
| Second pole, R1 with C1 and C2 in series | 2.53 ns, 63.0 MHz | 2.53 ns, 63.0 MHz | kept |
| C1/C2 | 48.7 | 48.7 | kept |
| R3, C3 with the vco input | 15 kOhm, 60 fF | 1.5 kOhm, 450 fF | R3 a tenth, C3 7.5 times |
| Third pole, R3·C3 | 0.90 ns, 176 MHz | 0.68 ns, 236 MHz | moved up by 4/3 |
| C3/C2 | 0.20 | 0.30 | moved |

The third pole and C3/C2 moved on purpose. R3 gave the largest filter term
before the scaling (1.02 ps at tt, 1.03 ps at ss), so it is divided by more
than k to bring its noise down by more than √k, and C3 is not raised by as
much as R3 falls. For k = 4 the plan first put R3 at an eighth and C3 with
the vco input at eight times, which kept R3·C3 but, with C2 at four times,
doubled C3/C2 from 0.20 to 0.40, and the least phase margin at ss fell from
60.16° to 58.43°. Review item J4 set C3 with the vco input at six times
instead: C3/C2 is 0.30, the ss margin returned to 60.2° and the R3 term
stayed at 0.36 ps, while the third pole moved up to about 165 MHz at ss
(124 MHz before), which raises the spur by 1 to 2 dB against 28 dB of
margin. At k = 5, R3 at a tenth and C3 at 7.5 times give the same R3·C3
(0.68 ns at tt) and the same C3/C2 as that plan. In the CI run of ed8b1f2
the R3 term at channel 2 was 0.34, 0.35 and 0.29 ps at tt, ss and ff (model),
and in that of 7727fef the least phase margin was 63.7°, 61.1° and 57.0°
(model) and the reference spur -66.8, -67.3 and -61.9 dBc (schematic).

The pump's poles and zeros are kept: every resistor of its replica loops
and idle buffer is a fifth and every capacitor and device width five times,
so each RC product and each gm/C stays where it was. The force switches
grew with C1, so the force path keeps its time constant (14.6 ns in the
model, 200 Ohm with 73 pF against 1 kOhm with 14.6 pF before).
