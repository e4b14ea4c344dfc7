# ----------------------------------------------------------------------------
# __init__.py  measurement code for the NILDA benches
# ----------------------------------------------------------------------------


class MeasurementError(Exception):
    """A bench output that is missing, garbled or out of its expected form."""
