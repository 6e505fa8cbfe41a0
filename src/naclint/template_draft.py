"""`naclint template-draft`: a starting row template for a library, drafted from its
LEF and GDS (tech LEF for the site and tracks, Liberty for the supply), for the user
to review.  Every number carries a comment saying where it was found.

Reads the cell LEF, the tech LEF, only the GDS layers it measures (li1, wells,
implants, diffusion, tap, poly) and the Liberty header.  Cells are framed by their
LEF SIZE (what a placer uses); one-row cells are those one site high.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import config, edges, library
from .errors import InputError
from .model import DBU, Cell
from .readers import gds as _gds_reader, layers as _layers, lef as _lef, lefparse, liberty as _liberty
from .readers import techlef as _tlef

GDS_LAYERS = ("li1", "nwell", "nsdm", "psdm", "diff", "tap", "poly")   # drawing purpose
RAIL_LAYER, RAIL_LI = "met1", "li1"      # the layers [rails] met1_width / li1_width name
WELLS = ("nwell", "nsdm", "psdm")


def add_parser(sub) -> None:
    d = sub.add_parser("template-draft", help="draft a starting template from a library's LEF and GDS",
                       description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    d.add_argument("--lef", type=Path, required=True, help="the library's cell LEF")
    d.add_argument("--gds", type=Path, required=True, help="the library's GDS")
    d.add_argument("--techlef", type=Path, help="default: the kit's sky130_fd_sc_hd__nom.tlef")
    d.add_argument("--liberty", type=Path, help="a Liberty view: [library] vdd from its nom_voltage")
    d.add_argument("--out", type=Path, help="write here (default: stdout)")


def main(a: argparse.Namespace) -> int:
    """Exit 0: draft written and complete; 1: written, with keys left to fill in
    (listed on stderr); 2: bad input."""
    try:
        text, gaps = draft(a.lef, a.gds, a.techlef, a.liberty)
    except InputError as e:
        print(f"naclint: error: {e}", file=sys.stderr)
        return 2
    if a.out:
        try:
            a.out.write_text(text)
        except OSError as e:
            print(f"naclint: error: {a.out}: cannot write ({e.strerror})", file=sys.stderr)
            return 2
    else:
        sys.stdout.write(text)
    if gaps:
        print(f"naclint: note: the draft is incomplete: {'; '.join(gaps)}", file=sys.stderr)
    return 1 if gaps else 0


# ---- measuring

def _fmt(v: float) -> str:
    s = f"{round(v, 6):.6f}".rstrip("0")
    return s + "0" if s.endswith(".") else s


def _um(v: int) -> str:
    return _fmt(v * DBU)


def _crossing(reg: kdb.Region, x0: int, x1: int) -> tuple[tuple[int, int], ...]:
    """The y intervals (dbu) where `reg` crosses the strip x0..x1 (hashable)."""
    return tuple(edges.crossings(reg, x0, x1))


def _spanning(reg: kdb.Region, W: int) -> list[tuple[int, int]]:
    """The y intervals of `reg`'s pieces that run from the left edge to the right edge."""
    return sorted((p.bbox().bottom, p.bbox().top) for p in reg.merged().each()
                  if p.bbox().left <= 0 and p.bbox().right >= W)


def _gds(path: Path, names: set[str]) -> dict[str, Cell]:
    """The GDS's cells among `names`, with only GDS_LAYERS read (drawing purpose)."""
    return _gds_reader.read(path, _layers.load(), sorted(names), [(n, "drawing") for n in GDS_LAYERS])


def _liberty_header(path: Path) -> tuple[float | None, bool]:
    """(the library's nom_voltage, whether any pin declares complementary_pin)."""
    if not path.is_file():
        raise InputError(path, "Liberty file not found")
    group = _liberty.parse(path)
    try:
        vdd = float(group.attrs["nom_voltage"]) if "nom_voltage" in group.attrs else None
    except ValueError:
        raise InputError(path, f"nom_voltage '{group.attrs['nom_voltage']}' is not a number", group.line) from None
    return vdd, any(c.complements for c in _liberty.cells_of(group, path).values())


class _Lines:
    """The template text: tables of `key = value  # where it was found`."""

    def __init__(self) -> None:
        self.out: list[str] = []

    def table(self, name: str, comment: str = "") -> None:
        if self.out:
            self.out.append("")
        self.out.append(f"[{name}]" + (f"{' ' * max(1, 30 - len(name) - 2)}# {comment}" if comment else ""))

    def key(self, key: str, value: str, comment: str) -> None:
        left = f"{key} = {value}"
        self.out.append(f"{left}{' ' * max(1, 30 - len(left))}# {comment}")

    def note(self, text: str) -> None:
        self.out.append(f"# {text}")

    def text(self) -> str:
        return "\n".join(self.out) + "\n"


def _most(counter: Counter):
    """The most common item (ties: the smallest) and its count."""
    return min(counter.items(), key=lambda kv: (-kv[1], kv[0]))


# ---- the draft

@dataclass
class _Lib:
    """What the drafter measures: the LEF's cells, their GDS layers, the one-row cells."""

    lef: Path
    gds: Path
    cells: dict[str, Cell]                    # LEF view
    layout: dict[str, Cell]                   # GDS view (GDS_LAYERS only) of the LEF's cells found there
    H: int = 0                                # site height, dbu
    one_row: list[str] = field(default_factory=list)

    def width(self, name: str) -> int:
        return int(round(self.cells[name].size[0] / DBU))

    def edges(self, name: str):
        """The probes (x0, x1 dbu) of a cell's left and right edge."""
        W = self.width(name)
        return ((0, 1), (W - 1, W))


def draft(lef: Path, gds: Path, techlef: Path | None = None, liberty: Path | None = None) -> tuple[str, list[str]]:
    """(template text, keys a user must still fill in) for the library of `lef` + `gds`."""
    lef, gds = Path(lef), Path(gds)
    techlef = Path(techlef) if techlef else library.default_techlef()
    tech = _tlef.read(techlef)
    cells = _lef.read(lef, set(tech.layers))
    lib = _Lib(lef, gds, cells, _gds(gds, set(cells)))
    if not lib.layout:
        raise InputError(gds, f"holds none of the {len(cells)} MACROs of {lef.name}")
    L = _Lines()
    L.note(f"Row template of {lef.stem}, drafted by `naclint template-draft` from")
    L.note(", ".join([lef.name, gds.name] + ([Path(liberty).name] if liberty else [])) + f" and {techlef.name}.")
    L.note("A starting point: review every number (each comment says where it was found). Units: um;")
    L.note("y from the cell's bottom (VGND) edge.  Cells are framed by their LEF SIZE.")
    paired = _library(L, lib, liberty)
    _site(L, lib, tech, techlef)
    _tracks(L, tech, lib.H * DBU)
    _rails(L, lib)
    _wells(L, lib)
    _taps(L, lib)
    if _bias(L, lib) or paired:
        L.table("mcml")
        L.note("skew_tolerance = ?  the project's own number: output pairs' wiring and C may differ by this fraction")
    L.table("naclint")
    L.key("min_pin_access", "1", "review: fewest on-grid access points a signal pin may have (the project's choice)")
    text = L.text()
    return text, _gaps(text, paired)


def _library(L: _Lines, lib: _Lib, liberty: Path | None) -> bool:
    """[library]; whether the Liberty declares complementary pins."""
    L.table("library")
    other = "" if lib.gds.stem == lib.lef.stem else f" (GDS: {lib.gds.stem})"
    L.key("name", f'"{lib.lef.stem}"', "the LEF file's name" + other)
    if not liberty:
        return False
    vdd, paired = _liberty_header(Path(liberty))
    if vdd is None:
        L.note(f"vdd: no nom_voltage in the header of {Path(liberty).name}")
    else:
        L.key("vdd", _fmt(vdd), f"V, nom_voltage of {Path(liberty).name}")
    return paired


def _site(L: _Lines, lib: _Lib, tech, techlef: Path) -> None:
    """[site] from the MACROs' SITE, defined in the tech LEF (or the cell LEF); sets
    the one-row cells."""
    used = Counter(c.site for c in lib.cells.values() if c.site)
    if not used:
        raise InputError(lib.lef, "no MACRO names a SITE: cannot tell the library's site")
    site, n = _most(used)
    src = techlef
    sites = {b.name: b for b in lefparse.parse(techlef).children if b.keyword == "SITE"}
    if site not in sites:    # a library may define its own SITE in its cell LEF
        src, sites = lib.lef, {b.name: b for b in lefparse.parse(lib.lef).children if b.keyword == "SITE"}
        if site not in sites:
            raise InputError(techlef, f"no SITE {site} here or in {lib.lef.name} (the SITE of {n} MACROs)")
    blk = sites[site]
    size = blk.first("SIZE")
    if size is None or len(size.words) != 4:
        raise InputError(src, f"SITE {site} has no SIZE w BY h", blk.line)
    sw, sh = lefparse.number(src, size, 1), lefparse.number(src, size, 3)
    lib.H = int(round(sh / DBU))
    heights = {name: int(round(c.size[1] / DBU)) for name, c in lib.cells.items()}
    lib.one_row = sorted(name for name, h in heights.items() if h == lib.H and name in lib.layout)
    tallest = max(heights.values())
    L.table("site")
    L.key("name", f'"{site}"', f"SITE of {n} of {len(lib.cells)} MACROs ({lib.lef.name})")
    L.key("width", _fmt(sw), f"SITE {site} SIZE, {src.name}:{size.line}")
    L.key("height", _fmt(sh), f"SITE {site} SIZE, {src.name}:{size.line}")
    sym = blk.first("SYMMETRY")
    if sym:
        L.key("symmetry", f'"{" ".join(sym.words[1:])}"', f"SITE {site} SYMMETRY, {src.name}:{sym.line}")
    tall = sorted(name for name, h in heights.items() if h == tallest)
    L.key("max_rows", str(max(1, round(tallest / lib.H))),
          f"tallest MACRO {_um(tallest)} / height ({len(tall)} MACROs, e.g. {tall[0]})")


def _tracks(L: _Lines, tech, height: float) -> None:
    """[tracks]: the first horizontal and vertical routing layers' PITCH/OFFSET, the grid."""
    t = tech.path.name
    L.table("tracks")
    routing = [tech.layers[n] for n in tech.routing()]
    horiz = next((x for x in routing if x.direction == "HORIZONTAL" and x.pitch and x.offset), None)
    vert = next((x for x in routing if x.direction == "VERTICAL" and x.pitch and x.offset), None)
    if horiz:
        L.key("pitch", _fmt(horiz.pitch[1]),
              f"LAYER {horiz.name} PITCH (first horizontal routing layer), {t}:{horiz.line}")
        L.key("count", str(round(height / horiz.pitch[1])), "row height / pitch")
        L.key("y_offset", _fmt(horiz.offset[1]), f"LAYER {horiz.name} OFFSET, {t}:{horiz.line}")
    else:
        L.note(f"pitch, count, y_offset: no horizontal routing layer with PITCH and OFFSET in {t}")
    if vert:
        L.key("x_pitch", _fmt(vert.pitch[0]),
              f"LAYER {vert.name} PITCH (first vertical routing layer), {t}:{vert.line}")
        L.key("x_offset", _fmt(vert.offset[0]), f"LAYER {vert.name} OFFSET, {t}:{vert.line}")
    if tech.grid is not None:
        L.key("grid", _fmt(tech.grid), f"MANUFACTURINGGRID, {t}:{tech.grid_line}")


def _rails(L: _Lines, lib: _Lib) -> None:
    """[rails]: POWER/GROUND pins' met1 running edge to edge in most one-row MACROs
    (LEF), li1 crossing the x-edges at their y (GDS)."""
    bands: dict[str, Counter] = {}
    for n in lib.one_row:
        for p in lib.cells[n].pins.values():
            if p.use in ("power", "ground") and RAIL_LAYER in p.shapes:
                for iv in _spanning(p.shapes[RAIL_LAYER], lib.width(n)):
                    bands.setdefault(p.name, Counter())[iv] += 1
    rails = {net: _most(cnt) for net, cnt in bands.items() if _most(cnt)[1] * 2 > len(lib.one_row)}
    L.table("rails", f"{RAIL_LAYER} rails centred on their y, {RAIL_LI} under them")
    widths = Counter()
    for (y0, y1), k in rails.values():
        widths[y1 - y0] += k
    if widths:
        w, k = _most(widths)
        L.key("met1_width", _um(w), f"POWER/GROUND pins' {RAIL_LAYER} edge to edge, {k} of "
                                    f"{len(lib.one_row) * len(rails)} rails of one-row MACROs ({lib.lef.name})")
    ys = [(y0 + y1) // 2 for (y0, y1), _ in rails.values()]
    li = Counter(z - a for n in lib.one_row for x0, x1 in lib.edges(n)
                 for a, z in _crossing(lib.layout[n].region(RAIL_LI), x0, x1) if any(a <= y <= z for y in ys))
    if li:
        w, k = _most(li)
        L.key("li1_width", _um(w), f"{RAIL_LI} across a rail's y at the x-edges, {k} of {sum(li.values())} "
                                   f"one-row cell edges ({lib.gds.name})")
    for net, ((y0, y1), k) in sorted(rails.items(), key=lambda kv: kv[1][0]):
        L.key(f"{net.lower()}_y", _um((y0 + y1) // 2), f"pin {net} {RAIL_LAYER} centre, {k} of "
                                                       f"{len(lib.one_row)} one-row MACROs ({lib.lef.name})")


def _wells(L: _Lines, lib: _Lib) -> None:
    """[wells]: where each layer crosses the one-row cells' x-edges, the most common
    single interval (the kit's nwell and psdm run past the top edge: kept as drawn)."""
    L.table("wells", "each layer where it crosses the cells' x-edges")
    for layer in WELLS:
        crossings = [_crossing(lib.layout[n].region(layer), x0, x1) for n in lib.one_row for x0, x1 in lib.edges(n)]
        cnt = Counter(got[0] for got in crossings if len(got) == 1)
        if not cnt:
            L.note(f"{layer}_y0, {layer}_y1: {layer} never crosses a one-row cell's x-edge in one piece "
                   f"({lib.gds.name})")
            continue
        (y0, y1), k = _most(cnt)
        seen = f"{k} of {len(crossings)} one-row cell edges ({lib.gds.name})"
        L.key(f"{layer}_y0", _um(y0), seen)
        L.key(f"{layer}_y1", _um(y1), seen + (" (past the top edge)" if y1 > lib.H else ""))


def _taps(L: _Lines, lib: _Lib) -> None:
    """[taps]: cells with tap diffusion and no transistor (no poly over diff).  The
    LEF's CLASS CORE WELLTAP is not enough: the kit's isolated-well level shifters
    carry it too, transistors and all."""
    taps = sorted(n for n, c in lib.layout.items()
                  if not c.region("tap").is_empty() and (c.region("poly") & c.region("diff")).is_empty())
    if not taps:
        return
    others = sorted(n for n, c in lib.cells.items() if (c.cls or "").upper().endswith("WELLTAP") and n not in taps)
    L.table("taps", f"tap diffusion and no transistor (poly over diff) in {lib.gds.name}")
    if others:
        L.note(f"not listed: {len(others)} other CLASS CORE WELLTAP MACROs hold transistors "
               f"({', '.join(others[:3])}{', ...' if len(others) > 3 else ''})")
    L.out.append("cells = [" + ",\n         ".join(f'"{n}"' for n in taps) + "]")


def _bias(L: _Lines, lib: _Lib) -> bool:
    """[bias] when every one-row MACRO carries the same signal pins edge to edge on one
    layer at one width (an MCML library's bias tracks); whether it did."""
    tracks = None
    for n in lib.one_row:
        mine = {(p.name, layer, iv) for p in lib.cells[n].pins.values() if p.use not in ("power", "ground")
                for layer, reg in p.shapes.items() for iv in _spanning(reg, lib.width(n))}
        tracks = mine if tracks is None else tracks & mine
    tracks = sorted(tracks or (), key=lambda tr: tr[2])
    if len({layer for _, layer, _ in tracks}) != 1 or len({z - a for _, _, (a, z) in tracks}) != 1:
        return False
    _, layer, (a, z) = tracks[0]
    L.table("bias", f"pins on {layer} edge to edge in all {len(lib.one_row)} one-row MACROs ({lib.lef.name})")
    L.key("layer", f'"{layer}"', "their layer")
    L.key("width", _um(z - a), "their width")
    for net, _, (a, z) in tracks:
        L.key(f"{net.lower()}_y", _um((a + z) // 2), f"pin {net} centre")
    return True


def _gaps(text: str, paired: bool) -> list[str]:
    """What the draft still lacks for every check (the template loader included)."""
    from .checks import ALL
    raw = tomllib.loads(text)
    gaps = config.template_gaps(raw, list(ALL), lambda: paired)
    if not gaps:
        from nac130 import template as _t
        try:
            _t.Template(path=Path("draft"), raw=raw).check()
        except _t.TemplateError as e:
            gaps.append(str(e))
    return gaps
