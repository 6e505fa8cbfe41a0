"""The kit's GDS layer table, read from the kit's KLayout layer properties (.lyp).

Entries look like ``<name>li1.drawing - 67/20</name>``: kit layer name, purpose,
GDS layer/datatype.  Kit names follow the tech LEF where both exist (the .lyp's
``licon1`` is the tech LEF's ``licon``).  Entries without a purpose (``<name>boundary - 236/0</name>``, the
outline the kit's own cells carry instead of a prBoundary) get purpose "".
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from nac130.signoff.tools import ToolError, kit_dir

from ..errors import InputError

_ENTRY = re.compile(r"<name>\s*([A-Za-z0-9_]+)(?:\.([A-Za-z0-9_]+))?\s*-\s*(\d+)/(\d+)\s*</name>")
ALIASES = {"licon1": "licon"}   # .lyp spelling -> tech LEF spelling


def pdk_file(*parts: str) -> Path:
    """A file in the kit's folder, `nac130.signoff.tools.kit_dir()` ($PDK_ROOT/$PDK): InputError
    (one line) when PDK_ROOT is unset, PDK names no sky130A kit or the file is missing."""
    try:
        kit = kit_dir()
    except ToolError as e:
        raise InputError(None, str(e)) from None
    p = kit.joinpath(*parts)
    if not p.is_file():
        raise InputError(p, "kit file not found")
    return p


def default_lyp() -> Path:
    return pdk_file("libs.tech", "klayout", "tech", "sky130A.lyp")


@dataclass(frozen=True)
class LayerTable:
    """(gds layer, datatype) <-> (kit name, purpose)."""

    path: Path
    by_gds: dict[tuple[int, int], tuple[str, str]]

    def name(self, layer: int, datatype: int) -> tuple[str, str] | None:
        return self.by_gds.get((layer, datatype))

    def gds(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        for k, v in self.by_gds.items():
            if v == (name, purpose):
                return k
        raise InputError(self.path, f"kit layer {name}.{purpose} not in the layer table")


@lru_cache(maxsize=4)
def load(path: Path | None = None) -> LayerTable:
    """Parse the kit's .lyp (default: <kit>/libs.tech/klayout/tech/sky130A.lyp)."""
    path = Path(path) if path else default_lyp()
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise InputError(path, f"cannot read layer table ({e.strerror})") from None
    table: dict[tuple[int, int], tuple[str, str]] = {}
    for m in _ENTRY.finditer(text):
        name = ALIASES.get(m.group(1), m.group(1))
        table.setdefault((int(m.group(3)), int(m.group(4))), (name, m.group(2) or ""))
    if not table:
        raise InputError(path, "no layer entries (<name>layer.purpose - L/D</name>) found")
    return LayerTable(path, table)
