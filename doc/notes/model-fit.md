# Model fit: block runs at a corner

The fit is the parameter set of the behavioural loop (keys in
`bench/behave.tcl`, `behave::check_fit`). `blocks::fit` in `bench/blocks.tcl`
measures it at the corner of the run on the schematic netlist, and the model
bench (`bench/model.tcl`) writes it to `fit.tcl` in its run folder with the
command that made it on the first line. `tests/cases/fit_tt.tcl` is that file
from the tt run, and the logic bench reads it.

## 1. Runs of the fit

The fit is measured in the order below. Each run is one ngspice process.

| Part | Runs | Gives |
|---|---|---|
| ladder | idle operating point of cpbias, cp and lpf | vcal (vcal_lo, vcal_mid, vcal_hi), to 0.1 mV |
| bands | every band at 0.20, 0.325 and 0.45 V, one transient a band | ring |
| calibration | search0 to search3 (the codes band search visits, at vcal_mid), trim (vcal_lo and vcal_hi of the kept band), slope0 (two points 30 mV apart around the lock vctrl) | band, trim code, lock vctrl of channel 2 |
| pump | DC operating points at codes 0, 16, 31 and the trim code, at the lock vctrl | icp |
| compliance | DC sweeps of the pump output, idle, sinking and sourcing | vrail_lo, vrail_hi |
| rails | the lock band from vrail_lo to vrail_hi every 50 mV where no point lies within 20 mV | ring of the lock band |
| detector | one copy's start state, then seven copies of pfd, cp and cpbias at offsets of 0, ±5, ±10 and ±20 ps | pd_gain, pd_code, pd_offset, reset_s |
| divider | the ring with prescaler and counters at the lock vctrl and 50 mV above | divider_s |
| input | the ring with a 5 mV step of vctrl | cin |

The filter (r1, c1, c2, r3, c3) is read from the lpf subcircuit of the
corner's netlist. A ring point closer than 5 mV to another point of its band
is left out of the fit's curve, because at tt vcal_mid (0.3248 V) lies 0.2 mV
from 0.325 V, and the reading noise of two such points would set the slope
between them.

## 2. Calibration ladder

cpbias divides the voltage below its enable switch by 300, 75, 75 and 250 kΩ,
so the forced levels are 10/28, 13/28 and 16/28 of that voltage. The levels
read at each corner are given below (model bench runs, schematic).

| Corner | vcal_lo (V) | vcal_mid (V) | vcal_hi (V) |
|---|---|---|---|
| tt | 0.2498 | 0.3248 | 0.3997 |
| ss | 0.2373 | 0.3085 | 0.3797 |
| ff | 0.2623 | 0.3410 | 0.4197 |

The counts of band search and trim are predicted at these levels, in the fit
and in every bench that calls `blocks::calibrate` (pm and loop), and the
behavioural deck forces vctrl to them.

## 3. Ring reading

The points of one band are read in one transient from a uic start, with
vctrl stepped up through them over 100 ps each. Each point is read in two
windows of 6 periods at the end of its segment, 1 ns after the start or
0.5 ns after its step, and the run fails unless the two windows agree within
0.05%. A band whose windows disagree is run again with both waits doubled (up
to 8 ns), and one whose segments are too short for both windows is run again
longer. The segment lengths come from a rough tuning curve, scaled by what
the band before it in the same run measured.

The off band plates start at 0.42·vdd above 0.95 of their ring node instead
of at 0 V. In scratch runs on the schematic, band 2 at ss and 0.20 V came
within 0.05% of its settled frequency about 0.8 ns after the start with the
plates started so, against 3.9 ns with the plates at 0 V. After a step of vctrl,
band 8 at tt was within 0.02% within 0.5 ns. Band 2 at ss after the step
from 0.325 to 0.45 V was 0.07% fast 0.5 ns after it and 0.05% after 1 ns,
and its two windows then agree within 0.04%, so that step is read within
about 0.03% at ss. These were one-off scratch runs that no bench repeats. In
the model bench runs at tt and ss every band passed at the first waits, and
the largest window difference was 0.025% at tt and 0.04% at ss.

## 4. Detector start

Every node of the seven detector copies starts where one copy stands just
after its own initial operating point, with the detector reset and the pump
at its idle point (run detector_state, 1 s). With a partial `.ic`, the
operating point of all seven copies took about 60 s of gmin stepping at tt.
The charges of the two starts agreed to four digits at tt (code 3, 0.3047 V,
slope −3.194e-5 A both ways) in scratch runs, and the run went from 119 s to
52 s of CPU.

## 5. Pump operating points

At tt the operating point of the pump at code 16, sourcing at 0.305 V, failed
with gmin and source stepping and a transient operating point (37 s of CPU
before the error). The pump and compliance runs now carry a shunt of 10 GΩ
on every node, as the detector and loop runs do, and the point converges in
1 s. The shunt's current at the output node cancels in the difference with
the idle current. At ff the compliance sweep completed every point but its
second operating point warned of a singular matrix on the way through gmin
stepping, which the run now tolerates, since every point of the sweep is
checked.

## 6. CPU time

The CPU time of each part of the fit in the model bench runs is given in the
table below (user and system time, from the bench's log).

| Part | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ladder | 0.4 | 0.5 | 0.8 |
| bands | 160.3 | 201.6 | 120.5 |
| calibration | 30.0 | 30.3 | 38.3 |
| pump | 6.7 | 8.4 | 7.9 |
| compliance | 3.3 | 3.9 | 4.0 |
| rails | 14.9 | 15.8 | 24.7 |
| detector | 39.5 | 43.8 | 47.3 |
| divider | 43.1 | 56.6 | 50.4 |
| input | 11.9 | 12.5 | 9.1 |
| fit in all | 310 | 373 | 303 |

The fit stays within 6 CPU minutes at tt and ff and takes 6.2 minutes at ss.
Before these changes the bands alone took 338 s at tt (48 points, each from
its own uic start with a 5 ns wait), and the fit stopped at the pump's
operating point. The bands are the bulk, and the windows, 12 periods a point,
are most of their time. The ring runs cost 1.1 to 1.4 s of CPU per simulated
nanosecond.
