"""Measurement code of the guepard-drive benches."""
from .wave import MeasError

__all__ = ["MeasError"]
