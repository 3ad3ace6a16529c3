# ----------------------------------------------------------------------------
# synthetic.py  waveforms of the behavioural deck for the tests
# ----------------------------------------------------------------------------

import numpy as np

RAMP = 100e-12


def levels(time, rises, high_time):
    """0-to-1 pulses with linear ramps, as the behavioural deck records them."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((time - rise - high_time) / RAMP + 0.5, 0, 1)
        wave += up - down
    return wave
