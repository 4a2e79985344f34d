"""Measurements behind the GPS L1 LNA testbenches."""

from .tables import MeasurementError

__all__ = ["MeasurementError"]
