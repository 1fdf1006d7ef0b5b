"""Layout of the Miller op-amp: Magic Tcl written from the sizing record, then run in batch."""

from hazsize.layout.floorplan import Drawing, check, default_patterns, plan, roles_of
from hazsize.layout.geometry import Block, Device, LayoutError, Pin, Rect, drawn_half, half, nm, um_text
from hazsize.layout.magic import CUT_BETWEEN, build, tcl
from hazsize.layout.primitives import (DUMMY, RING, Role, centroid, centroid_offset, common_centroid, interleave,
                                       ring, rows_of, unit_pitch)
