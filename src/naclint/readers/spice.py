"""CDL/SPICE reader: subckt ports, *.PININFO directions and MOS devices (file:line kept)."""
from __future__ import annotations

from pathlib import Path

from ..errors import InputError
from ..model import Cell, Device, Pin

_DIR = {"I": "input", "O": "output", "B": "inout"}


def _lines(path: Path) -> list[tuple[str, int]]:
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise InputError(path, f"cannot read netlist ({e.strerror})") from None
    out: list[tuple[str, int]] = []
    for n, ln in enumerate(raw, 1):
        s = ln.rstrip()
        if s.startswith("+") and out:
            out[-1] = (out[-1][0] + " " + s[1:].strip(), out[-1][1])
        else:
            out.append((s, n))
    return out


def _kind(model: str) -> str | None:
    m = model.lower()
    if "pfet" in m or m.startswith("p"):
        return "p" if ("fet" in m or "mos" in m or m in ("p", "pch")) else None
    if "nfet" in m or m.startswith("n"):
        return "n" if ("fet" in m or "mos" in m or m in ("n", "nch")) else None
    return None


def read(paths: list[Path]) -> dict[str, Cell]:
    """Every .subckt of every file in `paths` (files, or folders of *.spice/*.cdl/*.sp)."""
    files: list[Path] = []
    for p in map(Path, paths):
        if p.is_dir():
            files += sorted(q for q in p.iterdir() if q.suffix.lower() in (".spice", ".cdl", ".sp", ".cir"))
        elif p.is_file():
            files.append(p)
        else:
            raise InputError(p, "netlist file or folder not found")
    if not files:
        raise InputError(paths[0] if paths else None, "no netlist files (*.spice, *.cdl, *.sp)")
    cells: dict[str, Cell] = {}
    for f in files:
        cur: Cell | None = None
        for text, n in _lines(f):
            w = text.split()
            if not w or w[0].startswith("*") and not w[0].upper().startswith("*.PININFO"):
                continue
            k = w[0].lower()
            if k == ".subckt":
                if cur is not None:
                    raise InputError(f, f".subckt {cur.name} (line {cur.line}) has no .ends", n)
                if len(w) < 2:
                    raise InputError(f, ".subckt without a name", n)
                cur = Cell(w[1], "cdl", f, line=n)
                cur.ports = [p for p in w[2:] if "=" not in p]
                for p in cur.ports:
                    cur.pins[p] = Pin(p, line=n)
            elif k == ".ends":
                if cur is None:
                    raise InputError(f, ".ends without .subckt", n)
                if cur.name in cells:
                    raise InputError(f, f"subckt {cur.name} defined twice "
                                        f"(first in {cells[cur.name].source}:{cells[cur.name].line})", cur.line)
                cells[cur.name] = cur
                cur = None
            elif cur is None:
                continue
            elif k == "*.pininfo":
                for item in w[1:]:
                    nm, _, d = item.rpartition(":")
                    if nm in cur.pins:
                        cur.pins[nm].direction = _DIR.get(d.upper())
            elif k[0] in "mx":
                nodes = [x for x in w[1:] if "=" not in x]
                if len(nodes) < 5:
                    continue   # not a 4-terminal MOS (e.g. a subckt instance)
                kind = _kind(nodes[4])
                if kind:
                    cur.devices.append(Device(w[0], kind, *nodes[:4], line=n))
        if cur is not None:
            raise InputError(f, f".subckt {cur.name} (line {cur.line}) has no .ends", cur.line)
    return cells
