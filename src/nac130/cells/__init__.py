"""The library's cell registry: every cell the project builds, by name."""
from __future__ import annotations

from ..spec import CellSpec, PhysicalSpec
from . import cmos, mcml, mcml_seq, physical
from . import bias, converters  # issue 4: converters and bias cells

ALL: dict[str, CellSpec | PhysicalSpec] = {
    s.name: s for s in (*physical.CELLS, *cmos.CELLS, *mcml.CELLS, *mcml_seq.CELLS,
                        *converters.CELLS, *bias.CELLS)
}


# cells drawn but not yet meeting every limit: signed off apart, never shipped
DRAFTS: dict[str, CellSpec] = {s.name: s for s in (*mcml.DRAFTS, *mcml_seq.DRAFTS, *converters.DRAFTS,
                                                    *bias.DRAFTS)}


def get(name: str) -> CellSpec | PhysicalSpec:
    try:
        return ALL[name] if name in ALL else DRAFTS[name]
    except KeyError:
        raise KeyError(f"no cell {name!r}; known: {', '.join(sorted(ALL))}") from None


def logic() -> list[CellSpec]:
    return [s for s in ALL.values() if isinstance(s, CellSpec)]
