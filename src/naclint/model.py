"""The in-memory library model: cells per view, pins, shapes by kit layer, findings.

Geometry is kept as `klayout.db.Region` per kit layer name in database units of
DBU um (0.001 um); every public coordinate (findings, sizes) is in um.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

DBU = 0.001  # um per database unit used by every reader

VIEWS = ("gds", "lef", "liberty", "cdl")


def um(v: int | float) -> float:
    """Database units -> um (rounded to 1e-6)."""
    return round(v * DBU, 6)


def dbu(v: float) -> int:
    """um -> database units."""
    return int(round(v / DBU))


@dataclass
class Pin:
    """One pin of one view. `shapes` maps kit layer name -> Region (dbu)."""

    name: str
    direction: str | None = None      # input / output / inout (lower case)
    use: str | None = None            # signal / power / ground / analog / clock
    shapes: dict[str, kdb.Region] = field(default_factory=dict)
    line: int | None = None           # where the pin is declared (text views)


@dataclass
class Device:
    """A MOS device of a netlist: terminals by name, kind 'n' or 'p'."""

    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    line: int | None = None


@dataclass
class Cell:
    """One cell as one view sees it.

    `size` is (width, height) um; `boundary` the prBoundary/OUTLINE box (dbu);
    `layers` the drawing shapes by kit layer; `obs` LEF obstructions;
    `labels` (text, kit layer, x dbu, y dbu) of a layout view;
    `area` the Liberty area (um^2); `ports` ordered netlist ports;
    `layout` the klayout layout a layout view's `layers` read in place; `cache`
    what the checks compute once per cell and share (e.g. shapes near the pins).
    """

    name: str
    view: str
    source: Path
    line: int | None = None
    size: tuple[float, float] | None = None
    boundary: kdb.Box | None = None
    pins: dict[str, Pin] = field(default_factory=dict)
    layers: dict[str, kdb.Region] = field(default_factory=dict)
    obs: dict[str, kdb.Region] = field(default_factory=dict)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)
    cls: str | None = None
    site: str | None = None
    area: float | None = None
    ports: list[str] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    complements: dict[str, str] = field(default_factory=dict)   # Liberty complementary_pin
    top: bool = False             # a top cell of its layout file (no other cell places it)
    # the klayout layout a layout view's Regions read their shapes from, in place
    layout: object = field(default=None, repr=False, compare=False)
    cache: dict = field(default_factory=dict, repr=False, compare=False)   # work the checks share

    def region(self, layer: str) -> kdb.Region:
        """Drawing shapes on `layer` (an empty Region when none), as a Region of the
        caller's own: what klayout keeps on it (a merged copy of the layer, after an
        operation that merges) is freed with it, not kept for the whole run.  A
        layout view's copy costs nothing: it still reads the shapes in place."""
        return self.layers.get(layer, kdb.Region()).dup()


@dataclass
class Library:
    """Every view that was given, plus the declared true/complement pairs.

    `views[view][cell]`; `files[view]` the files each view came from;
    `pairs[cell]` the declared (true, complement) pin pairs.
    """

    views: dict[str, dict[str, Cell]] = field(default_factory=dict)
    files: dict[str, list[Path]] = field(default_factory=dict)
    pairs: dict[str, list[tuple[str, str]]] = field(default_factory=dict)
    pairs_source: str = ""
    missing: dict[str, list[str]] = field(default_factory=dict)   # cell -> views that lack it
    # (pin, bias net) that are one net by design, e.g. a current mirror's IREF
    # is its RFN; declared per cell in the registry (`ties`), from the same source
    ties: dict[str, list[tuple[str, str]]] = field(default_factory=dict)

    def view(self, name: str) -> dict[str, Cell] | None:
        return self.views.get(name)

    @property
    def cell_names(self) -> list[str]:
        """Every cell name in any view, sorted."""
        names: set[str] = set()
        for v in self.views.values():
            names |= set(v)
        return sorted(names)


@dataclass
class Finding:
    """One problem: where (cell, layer, marker), what (check, rule) and why.

    `marker` holds the offending shapes in um, in the cell's own coordinates:
    ``kdb.DPolygon`` (a shape or region) and ``kdb.DEdge`` (an edge).  An empty
    marker is a cell-level finding (nothing in the layout to point at, e.g. a pin
    missing from a view); its x and y are then None.  x, y otherwise are the
    centre of the marker's bounding box.  `source` is the file the violated rule
    came from (kit or template file).
    """

    cell: str
    check: str
    layer: str
    x: float | None
    y: float | None
    rule: str
    source: str
    message: str
    marker: tuple = ()

    @property
    def cell_level(self) -> bool:
        return not self.marker

    def where(self) -> str:
        return "(cell-level)" if self.cell_level else f"at ({self.x:.3f}, {self.y:.3f}) um"

    def text(self) -> str:
        layer = f"{self.layer} " if self.layer != "-" else ""    # "-": a finding about no one layer
        return (f"{self.cell}: [{self.check}] {layer}{self.where()}: "
                f"{self.message} (rule {self.rule}, from {self.source})")

    def sort_key(self) -> tuple:
        return (self.cell, self.check, self.layer, self.cell_level, self.x or 0.0, self.y or 0.0, self.message)

    def as_dict(self) -> dict:
        return dict(cell=self.cell, check=self.check, layer=self.layer, x=self.x, y=self.y,
                    rule=self.rule, source=self.source, message=self.message,
                    cell_level=self.cell_level, marker=[marker_dict(m) for m in self.marker])


def marker_dict(shape) -> dict:
    """A marker shape as JSON: {"edge": [[x1, y1], [x2, y2]]} or {"polygon": [[x, y], ...]} (um)."""
    if isinstance(shape, kdb.DEdge):
        return {"edge": [[round(shape.p1.x, 4), round(shape.p1.y, 4)], [round(shape.p2.x, 4), round(shape.p2.y, 4)]]}
    return {"polygon": [[round(p.x, 4), round(p.y, 4)] for p in shape.each_point_hull()]}
