# ----------------------------------------------------------------------------
# __init__.py  mazclk loop model and waveform measurements
# ----------------------------------------------------------------------------

from . import loop, measure

__all__ = ["loop", "measure"]
