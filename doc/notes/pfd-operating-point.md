# Detector bench operating point

The first run of the detector bench (`signoff sim signoff/mazclk.toml pfd --corner tt`) stopped in the transient operating point. Gmin stepping and source stepping both failed and every node of the detectors read NaN. The evaluate node of each flip-flop has no DC path while its clock is low, but a 1e12 ohm shunt on every node did not cure the failure, so the floating node is not its only cause. The bench now starts the transient with `uic` from zero on every node and measures the second reference cycle, after the detectors have settled. A deck that places the detector must do the same or give its nodes a starting point.
