from .waveform import MeasureError, log_values, read

__all__ = ["MeasureError", "log_values", "read"]
