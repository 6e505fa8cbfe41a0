"""Tap and fill cells: rails, bias tracks, wells and (for the tap) well contacts."""
from ..spec import PhysicalSpec

CELLS = (
    PhysicalSpec("nac130_tap_1", "tap", 2, notes="p-tap to VGND, n-tap to VPWR", brief="cell.tap"),
    PhysicalSpec("nac130_fill_1", "fill", 1, brief="cell.fill"),
    PhysicalSpec("nac130_fill_2", "fill", 2, brief="cell.fill"),
)
