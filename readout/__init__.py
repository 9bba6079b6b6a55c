# Readout measurement code


class ReadoutError(ValueError):
    """Raised for missing, garbled or out-of-range measurement data."""
