"""Every cell that the build writes, by name."""

from .cells import CELLS as LEAVES
from .lo import lo

CELLS = {**LEAVES, "aquit_lo": lo}
