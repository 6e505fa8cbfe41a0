"""Rectangles by kit layer name and net, written to GDS with klayout.db."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

DBU = 0.001  # um per database unit

# Kit GDS layer numbers (the kit's layer map; PDKMaster's gds_layers carries
# the same numbers).  Label/pin purposes follow Magic's sky130 cifinput.
GDS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "prBoundary": (235, 4),
}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "nwell": (64, 16),
       "pwell": (122, 16)}


def snap(x: float, grid: float = 0.005) -> float:
    return round(round(x / grid) * grid, 6)


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def box(self) -> kdb.Box:
        return kdb.Box(*(int(round(v / DBU)) for v in (self.x0, self.y0, self.x1, self.y1)))

    def intersect(self, o: "Rect") -> tuple[float, float, float, float] | None:
        x0, y0 = max(self.x0, o.x0), max(self.y0, o.y0)
        x1, y1 = min(self.x1, o.x1), min(self.y1, o.y1)
        return (x0, y0, x1, y1) if x1 > x0 and y1 > y0 else None


@dataclass
class Pin:
    name: str
    layer: str          # key of PIN
    rect: Rect
    direction: str      # input / output / inout
    use: str            # signal / power / ground / bias


@dataclass
class Canvas:
    """Everything one cell draws."""

    name: str
    width: float = 0.0
    height: float = 0.0
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float,
             net: str | None = None) -> Rect:
        if layer not in GDS:
            raise KeyError(f"unknown layer {layer!r}")
        r = Rect(layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)),
                 snap(max(y0, y1)), net)
        self.rects.append(r)
        return r

    def centred(self, layer: str, x: float, y: float, w: float, h: float,
                net: str | None = None) -> Rect:
        return self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)

    def on(self, layer: str, net: str | None = None) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer and (net is None or r.net == net)]

    def pin(self, name: str, layer: str, rect: Rect, direction: str, use: str) -> None:
        self.pins.append(Pin(name, layer, rect, direction, use))

    def to_cell(self, layout: kdb.Layout) -> kdb.Cell:
        cell = layout.create_cell(self.name)
        for r in self.rects:
            cell.shapes(layout.layer(*GDS[r.layer])).insert(r.box())
        for p in self.pins:
            li = layout.layer(*PIN[p.layer])
            cell.shapes(li).insert(p.rect.box())
            cx = (p.rect.x0 + p.rect.x1) / 2
            cy = (p.rect.y0 + p.rect.y1) / 2
            cell.shapes(li).insert(kdb.Text(p.name, kdb.Trans(int(round(cx / DBU)), int(round(cy / DBU)))))
        return cell
