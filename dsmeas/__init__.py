# Demi-stretch measurements


class MeasurementError(ValueError):
    """Raised when a bench result cannot give a figure."""
