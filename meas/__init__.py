# ======================================================================
# __init__.py   SNOLA measurement reduction package
# ======================================================================

CARRIER_HZ = 140e9
DIFFERENTIAL_OHM = 100.0


class Refusal(Exception):
    """An input that cannot give a trustworthy figure."""
