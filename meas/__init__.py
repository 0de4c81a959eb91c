"""Measurement code for the guepard-drive benches: waveform figures
(meas.wave) and static checks of the hand-written cells (meas.cellcheck)."""
from .wave import MeasError

__all__ = ["MeasError"]
