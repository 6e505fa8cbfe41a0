"""The library's cell registry: every cell the project builds, by name."""
from __future__ import annotations

from ..spec import CellSpec, PhysicalSpec
from . import cmos, mcml, mcml_seq, physical

ALL: dict[str, CellSpec | PhysicalSpec] = {
    s.name: s for s in (*physical.CELLS, *cmos.CELLS, *mcml.CELLS, *mcml_seq.CELLS)
}


# cells drawn but not yet meeting every limit: signed off apart, never shipped
DRAFTS: dict[str, CellSpec] = {s.name: s for s in mcml.DRAFTS}


def get(name: str) -> CellSpec | PhysicalSpec:
    try:
        return ALL[name] if name in ALL else DRAFTS[name]
    except KeyError:
        raise KeyError(f"no cell {name!r}; known: {', '.join(sorted(ALL))}") from None


def logic() -> list[CellSpec]:
    return [s for s in ALL.values() if isinstance(s, CellSpec)]
