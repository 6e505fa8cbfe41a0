"""Tech LEF reader: units, manufacturing grid, layers (pitch/offset/width/spacing,
cut enclosures) in stack order, vias and sites.  Values in um."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError
from . import lefparse


@dataclass
class TechLayer:
    """One LAYER block. pitch/offset: (x, y) um; a single value applies to both."""

    name: str
    type: str
    line: int
    direction: str | None = None
    pitch: tuple[float, float] | None = None
    offset: tuple[float, float] | None = None
    width: float | None = None
    spacing: float | None = None
    area: float | None = None
    enclosure_below: tuple[float, float] | None = None
    enclosure_above: tuple[float, float] | None = None


@dataclass
class Tech:
    path: Path
    dbu_per_um: int | None = None
    grid: float | None = None
    grid_line: int | None = None
    layers: dict[str, TechLayer] = field(default_factory=dict)   # in file (stack) order
    vias: dict[str, dict[str, tuple[float, float, float, float]]] = field(default_factory=dict)
    sites: dict[str, tuple[float, float]] = field(default_factory=dict)

    def layer(self, name: str) -> TechLayer:
        try:
            return self.layers[name]
        except KeyError:
            raise InputError(self.path, f"no LAYER {name}") from None

    def routing(self) -> list[str]:
        return [n for n, l in self.layers.items() if l.type == "ROUTING"]

    def cut_between(self, lower: str, upper: str) -> str | None:
        """The CUT layer between two routing layers in stack order."""
        names = list(self.layers)
        i, j = names.index(lower), names.index(upper)
        cuts = [n for n in names[i + 1:j] if self.layers[n].type == "CUT"]
        return cuts[0] if len(cuts) == 1 else None


def _pair(path: Path, st: lefparse.Stmt) -> tuple[float, float]:
    a = lefparse.number(path, st, 1)
    b = lefparse.number(path, st, 2) if len(st.words) > 2 else a
    return (a, b)


def read(path: Path | str) -> Tech:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "tech LEF file not found")
    root = lefparse.parse(path)
    t = Tech(path)
    st = root.first("MANUFACTURINGGRID")
    if st:
        t.grid, t.grid_line = lefparse.number(path, st, 1), st.line
    for b in root.children:
        if b.keyword == "UNITS":
            s = b.first("DATABASE")
            if s:
                t.dbu_per_um = int(lefparse.number(path, s, 2))
        elif b.keyword == "LAYER":
            s = b.first("TYPE")
            if not s or len(s.words) < 2:
                raise InputError(path, f"LAYER {b.name} has no TYPE", b.line)
            L = TechLayer(b.name, s.words[1].upper(), b.line)
            if (s := b.first("DIRECTION")):
                L.direction = s.words[1].upper()
            if (s := b.first("PITCH")):
                L.pitch = _pair(path, s)
            if (s := b.first("OFFSET")):
                L.offset = _pair(path, s)
            if (s := b.first("WIDTH")):
                L.width = lefparse.number(path, s, 1)
            if (s := b.first("AREA")):
                L.area = lefparse.number(path, s, 1)
            sp = [x for x in b.all("SPACING") if len(x.words) == 2]
            if sp:
                L.spacing = lefparse.number(path, sp[0], 1)
            elif (s := b.first("SPACINGTABLE")):
                # SPACINGTABLE PARALLELRUNLENGTH p.. WIDTH 0 s0 ... : first WIDTH row's first value
                w = [x.upper() for x in s.words]
                k = w.index("WIDTH") if "WIDTH" in w else -1
                if k < 0 or k + 2 >= len(w):
                    raise InputError(path, f"cannot read SPACINGTABLE of {b.name}", s.line)
                L.spacing = float(s.words[k + 2])
            for s in b.all("ENCLOSURE"):
                if len(s.words) >= 4 and s.words[1].upper() in ("BELOW", "ABOVE"):
                    v = (lefparse.number(path, s, 2), lefparse.number(path, s, 3))
                    if s.words[1].upper() == "BELOW":
                        L.enclosure_below = v
                    else:
                        L.enclosure_above = v
            t.layers[b.name] = L
        elif b.keyword == "VIA":
            rects: dict[str, tuple[float, float, float, float]] = {}
            cur = None
            for s in b.stmts:
                k = s.words[0].upper()
                if k == "LAYER":
                    cur = s.words[1]
                elif k == "RECT" and cur:
                    rects[cur] = tuple(lefparse.number(path, s, i) for i in range(1, 5))
            t.vias[b.name] = rects
        elif b.keyword == "SITE":
            s = b.first("SIZE")
            if s:
                t.sites[b.name] = (lefparse.number(path, s, 1), lefparse.number(path, s, 3))
    if not t.layers:
        raise InputError(path, "no LAYER definitions: not a tech LEF")
    return t
