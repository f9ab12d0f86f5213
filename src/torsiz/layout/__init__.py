"""Magic Tcl writers for torsiz's cells."""

from .comparator import comparator_tcl
from .inverter import inverter_tcl
from .latch import latch_tcl
from .slice import pair_tcl, plan, slice_tcl

__all__ = ["inverter_tcl", "comparator_tcl", "latch_tcl", "plan", "slice_tcl", "pair_tcl"]
