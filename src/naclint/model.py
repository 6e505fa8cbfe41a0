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
    `area` the Liberty area (um^2); `ports` ordered netlist ports.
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

    def region(self, layer: str) -> kdb.Region:
        """Drawing shapes on `layer` (an empty Region when none)."""
        return self.layers.get(layer, kdb.Region())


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
    """One problem: where (cell, layer, x/y um), what (check, rule) and why.

    `source` is the file the violated rule came from (kit or template file).
    """

    cell: str
    check: str
    layer: str
    x: float
    y: float
    rule: str
    source: str
    message: str

    def text(self) -> str:
        return (f"{self.cell}: [{self.check}] {self.layer} at ({self.x:.3f}, {self.y:.3f}) um: "
                f"{self.message} (rule {self.rule}, from {self.source})")

    def as_dict(self) -> dict:
        return dict(cell=self.cell, check=self.check, layer=self.layer, x=self.x, y=self.y,
                    rule=self.rule, source=self.source, message=self.message)
