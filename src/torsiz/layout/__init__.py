"""Magic Tcl writers for torsiz's cells (architecture.md, section 3 "Layout").

inverter_tcl(cell, inv): the clocked inverter, drawn as paint.
comparator_tcl(cell, first, second): two clocked inverters side by side, routed on metal2/metal3.
"""

from .comparator import comparator_tcl
from .inverter import inverter_tcl

__all__ = ["inverter_tcl", "comparator_tcl"]
