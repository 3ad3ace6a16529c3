# Loop bring-up on behavioural stand-ins

The loop bench was first closed with every block replaced by the stand-ins in
bench/aids/aids.sp (`tclsh bench/loop.tcl -aids "pfd cp vco divider"`), so that
the presets, the divider timing run, the lock run and the figures could be
checked before the transistor blocks existed.

Three faults were found this way.

- The phase integrator of the stand-in oscillator had no DC path, so the
  operating point was singular. The integrating current now starts at t = 0
  and a 1e15 ohm resistor holds the node at DC.
- The first run started from a phase error of 203 ps instead of 40 ps, and
  vctrl rose to 0.6 V before it fell. The divider gave an edge 56 ps after the
  start, long before the first reference edge, so DN stayed on for 4 ns. The
  bench now makes the reference lead the first feedback edge that it can lead
  by the set step, and says so in its log when that is not the first one.
- The wrdata file was written into the project root, because ngspice ran in
  the shell's folder. Every run now starts in its own run folder.

With the stand-ins at tt the loop settled from 32 ps to a lock error of
3.1 ps, and the linear model followed the phase error within 17% (behavioural,
300 ns run). These figures are of stand-ins and are not the design's.

The stand-ins and the loop bench's `-aids` option were removed when the loop
bench was rebuilt on bench/blocks.tcl and the behavioural loop of
bench/behave.tcl took over their part, so the commands above no longer run.
