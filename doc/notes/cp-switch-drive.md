# cp: net charge with both switches pulsed

In lock the detector pulses UP and DN together for its reset width (43 ps at
tt) every reference cycle. With the steering switches driven straight from the
detector, the pump put a net charge of -14.8 ps x Icp per cycle into the filter
at code 8 (-14.0 ps at code 17, about -13 ps at ff), which matches the -14 ps
static phase error of the first closed loop (`signoff sim
signoff/mazclk.toml cp_pulse --corner tt`). The DC mismatch accounts for only
about 0.1 ps of it.

The cause was the source pair. Its PMOS switches sit on va, about 0.36 V at a
control voltage of 0.288 V, so both are off while dn and dnb cross near mid
rail. The dnb output of the detector comes through a transmission gate and had
40 ps edges under the 8-fin switch gates, so the gap lasted about 7 ps at each
edge. The source current charged va during the gap, and because va settles in
hundreds of picoseconds that charge went to the idle node after the pulse
instead of to out.

Local inverters with sharp edges brought the error to about -2 ps at tt, but
it still moved by 3 to 5 ps between ss and ff in scratch runs (build/work/cpfix).
Each switch then ended its pulse where its own gate crossed its threshold, and
the PMOS source switches have less overdrive than the NMOS sink switches
(about 0.16 V against 0.25 V at tt), so they turn off at a different point of
the gate edge.

The switches are now driven by two cross-coupled gate pairs, a NOR pair for
the source and a NAND pair for the sink. The idle switch turns off only after
the out switch is on, and the out switch turns off only after the idle switch
is on, so va and vc never float. Each pair starts and ends its pulse on gate
edges of the same direction and the same gate, so the switch threshold drops
out of the pulse width. The source pulse runs from dn rising to dnb rising and
the sink pulse from up rising to upb rising (through one inverter each), which
are mirror images in the detector. The inverters also keep the trigger of
every gate on its feedback input, so no gate waits on a late detector edge.

The pulse bench now reads -0.64 and -0.34 ps at tt (codes 8 and 17), 1.37 and
1.68 ps at ss, and -1.53 and -1.24 ps at ff, so two figures are still outside
1.5 ps. The DC rows did not move (0.22, 0.93 and 0.21% mismatch, 3.31% worst
seed). The figure depends on the load that the pump puts on the detector
outputs (scratch runs at code 8 in build/work/cpfix). With the sink inverters
sized as the NOR inputs (6 and 3 fins), the four detector outputs are loaded
equally and the spread from ss to ff falls from 2.9 to 1.6 ps, but every
corner reads about 3 ps lower (-3.3 ps at tt). The 9-fin inverters slow up and
upb enough to center the figure, at the cost of the wider spread.
