"""Every cell that the build writes, by name."""

from .cells import CELLS as LEAVES
from .lo import lo
from .ring import ring_core

CELLS = {**LEAVES, "aquit_lo_ring": ring_core, "aquit_lo": lo}
