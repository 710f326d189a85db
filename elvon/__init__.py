# ---------------------------------------------------------------------------
# __init__.py   ELVON measurement package
# ---------------------------------------------------------------------------

"""Reduction of ngspice raw files to the ELVON signoff figures."""

from elvon.raw import RawError, read_raw

__all__ = ["RawError", "read_raw"]
