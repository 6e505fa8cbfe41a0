"""Damaged copies of the generated library, each run through the real sign-off
stages; records which stage caught each damage (issue 8).

    python -m nac130.signoff.damage [--out build/damage] [--jobs N] [--report reports/damage.md]

Every copy is a whole library (GDS, LEF, tt Liberty) in <out>/<id>/, made from
the clean generated views by one edit: a layout edit located with the
generator's net-annotated rectangles, a moved LEF pin, or a halved Liberty
delay.  Each stage that reads the damaged view runs on the copy; the same
stages run on the clean library for the same cells (a stage that fails on
clean input would "catch" everything).  Exit 1 if a clean stage fails, a
damaged copy passes every stage, or the expected stage did not catch it.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from nac130.charlib import libparse, liberty, netlists
from nac130.charlib.config import CORNERS as CHAR_CORNERS, REGEN_RTOL
from nac130.charlib.run import _one as characterise_cell
from nac130 import arrays, cells as _cells, lef as _lef, template as _template
from nac130.build import write_gds
from nac130.canvas import GDS, Canvas, Rect, snap
from nac130.generate import build
from nac130.rules import sky130
from naclint import library as _nl_library, runner as _nl_runner
from naclint.damage import swap_labels

from . import flow, klayout_deck, magic
from .flow import Stage
from .tools import cpus, exit_unless_kit

REPO = _template.REPO
MANIFEST = REPO / "tests" / "cases" / "naclint" / "nac130.toml"
LIBERTY = REPO / "lib" / "nac130_tt.lib"
# which stages read which view: a stage is run on a copy when it reads the damaged view
READS = {"drc_magic": {"gds"}, "drc_klayout": {"gds"}, "lvs": {"gds"}, "sim_tt": {"gds"},
         "naclint_views": {"gds", "lef", "liberty"}, "liberty_regen": {"liberty"}}
STAGES = tuple(READS)


@dataclass
class Damage:
    cls: int                  # the class 1..5
    cell: str
    kind: str                 # spacing / contact / swap / cut / lef_pin / liberty_delay
    args: tuple
    expect: tuple[str, ...]   # stages that must fail ...
    expect_all: bool = True   # ... all of them (else: at least one)
    what: str = ""            # filled in when applied

    @property
    def view(self) -> str:
        return {"lef_pin": "lef", "liberty_delay": "liberty"}.get(self.kind, "gds")

    @property
    def id(self) -> str:
        return f"{self.cls}-{self.kind}-{self.cell}"


# The catalogue: every class on a CMOS and an MCML cell (class 3 has no
# asymmetric two-input CMOS cell: MUX2 select swap and a BUF inner-node cut).
CATALOGUE = [
    Damage(1, "nac130_inv_1", "spacing", ("met1",), ("drc_magic", "drc_klayout")),
    Damage(1, "nac130_mcml_xor2_1", "spacing", ("li1",), ("drc_magic", "drc_klayout")),
    Damage(2, "nac130_inv_1", "contact", ("A",), ("lvs",)),
    Damage(2, "nac130_mcml_xor2_1", "contact", ("B",), ("lvs",)),
    Damage(3, "nac130_mcml_mux2_1", "swap", ("S", "S_N"), ("lvs", "sim_tt"), False),
    Damage(3, "nac130_buf_1", "cut", ("Y1",), ("lvs", "sim_tt"), False),
    Damage(4, "nac130_inv_1", "lef_pin", ("A",), ("naclint_views",)),
    Damage(4, "nac130_mcml_xor2_1", "lef_pin", ("B",), ("naclint_views",)),
    Damage(5, "nac130_inv_1", "liberty_delay", (), ("liberty_regen",)),
    Damage(5, "nac130_mcml_buf_1", "liberty_delay", (), ("liberty_regen",)),
]


class DamageError(Exception):
    """The clean layout lacks what a damage needs (one line)."""


# ------------------------------------------------------------------ layout edits
def _overlap(a0: float, a1: float, b0: float, b1: float) -> float:
    return min(a1, b1) - max(a0, b0)


def spacing_cut(ly: kdb.Layout, cv: Canvas, layer: str) -> str:
    """Grow a `layer` shape toward the nearest facing shape of another net
    until the gap is 0.04 um below the kit spacing rule (read from
    nac130.rules); the growth spans only where the two face each other and
    touches no other net's shape (no short)."""
    r = sky130()
    rule = {"met1": r.m1_space, "li1": r.li_space}[layer]
    target = snap(rule - 0.04)
    rects = [x for x in cv.on(layer) if x.net]
    cands = []
    for a in rects:
        for b in rects:
            if a.net == b.net:
                continue
            if _overlap(a.y0, a.y1, b.y0, b.y1) >= rule and b.x0 - a.x1 > rule:
                cands.append((b.x0 - a.x1, a, b, Rect(layer, a.x1, max(a.y0, b.y0), b.x0 - target, min(a.y1, b.y1))))
            if _overlap(a.x0, a.x1, b.x0, b.x1) >= rule and b.y0 - a.y1 > rule:
                cands.append((b.y0 - a.y1, a, b, Rect(layer, max(a.x0, b.x0), a.y1, min(a.x1, b.x1), b.y0 - target)))
    for gap, a, b, ext in sorted(cands, key=lambda c: c[0]):
        if not any(ext.intersect(o) for o in rects if o.net != a.net):
            ly.cell(cv.name).shapes(ly.layer(*GDS[layer])).insert(ext.box())
            return (f"{layer} of {a.net} grown toward {b.net} ({ext.x1 - ext.x0:.2f} x {ext.y1 - ext.y0:.2f} um): "
                    f"gap {gap:.3f} -> {target:.3f} um (kit {layer} spacing {rule:.3f} um)")
    raise DamageError(f"{cv.name}: no facing {layer} shapes of two nets to bring closer")


def _gate_contacts(cv: Canvas, net: str) -> list[Rect]:
    """licon rectangles joining li1 of `net` to poly of `net` (its gate contacts)."""
    li, po = cv.on("li1", net), cv.on("poly", net)
    return [c for c in cv.on("licon") if any(c.intersect(x) for x in li) and any(c.intersect(x) for x in po)]


def remove_contact(ly: kdb.Layout, cv: Canvas, net: str) -> str:
    """Delete the only licon from input `net`'s li1 to its gate poly."""
    hits = _gate_contacts(cv, net)
    if len(hits) != 1:
        raise DamageError(f"{cv.name}: {len(hits)} gate contacts on {net}, need exactly one")
    shapes = ly.cell(cv.name).shapes(ly.layer(*GDS["licon"]))
    box = hits[0].box()
    gone = [s for s in shapes.each_overlapping(box) if s.bbox() == box]
    if len(gone) != 1:
        raise DamageError(f"{cv.name}: licon {box} not found in the GDS")
    shapes.erase(gone[0])
    return f"the single licon from li1 {net} to its gate poly removed (at {hits[0].x0:.3f}, {hits[0].y0:.3f})"


def cut_node(ly: kdb.Layout, cv: Canvas, net: str) -> str:
    """Cut the li1 wire of inner node `net` between its mcon (the drains'
    met1) and its gate contact, with a gap of spacing + 0.03 um (DRC-clean)."""
    gate = _gate_contacts(cv, net)
    mcons = cv.on("mcon", net)
    wires = [w for w in cv.on("li1", net) for g in gate for m in mcons
             if w.intersect(g) and w.intersect(m) and m.x1 < g.x0]
    if not wires:
        raise DamageError(f"{cv.name}: no li1 wire of {net} from an mcon to its gate contact")
    w = wires[0]
    m = max((m for m in mcons if w.intersect(m) and m.x1 < gate[0].x0), key=lambda m: m.x1)
    g = min((g for g in gate if w.intersect(g)), key=lambda g: g.x0)
    gap = snap(sky130().li_space + 0.03)
    mid = snap((m.x1 + g.x0) / 2)
    cut = Rect("li1", mid - gap / 2, w.y0, mid + gap / 2, w.y1)
    if cut.x0 <= m.x1 or cut.x1 >= g.x0:
        raise DamageError(f"{cv.name}: no room for a {gap} um cut in {net}")
    if any(x.intersect(cut) for x in cv.on("li1") if x.net != net):
        raise DamageError(f"{cv.name}: the cut in {net} would touch another net")
    c = ly.cell(cv.name)
    li = ly.layer(*GDS["li1"])
    reg = kdb.Region(c.shapes(li)) - kdb.Region(cut.box())
    c.shapes(li).clear()
    c.shapes(li).insert(reg)
    return f"li1 of inner node {net} cut ({gap:.2f} um gap at x={mid:.3f}) between its drains' mcon and its gate contact"


def move_lef_pin(text: str, cv: Canvas, pin: str, site: float, track: float) -> tuple[str, str]:
    """Shift every RECT of PIN `pin` in the cell's MACRO by whole sites (x) or
    tracks (y), the smallest move that leaves none on the pin's own layout shapes."""
    m0 = text.index(f"MACRO {cv.name}\n")
    m1 = text.index(f"END {cv.name}\n", m0)
    p0 = text.find(f"  PIN {pin}\n", m0)
    p1 = text.find(f"  END {pin}\n", p0)
    if not m0 < p0 < p1 < m1:
        raise DamageError(f"{cv.name}: no PIN {pin} in the LEF")
    body = text[p0:p1]
    pat = r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;"
    rects = [tuple(map(float, m.groups())) for m in re.finditer(pat, body)]
    layer = re.search(r"LAYER (\w+) ;", body).group(1)
    own = cv.on(layer, pin)
    moves = [(k * s * site, 0.0) for k in range(1, 6) for s in (1, -1)] + \
            [(0.0, k * s * track) for k in range(1, 6) for s in (1, -1)]
    for dx, dy in sorted(moves, key=lambda m: abs(m[0]) + abs(m[1])):
        moved = [Rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in rects]
        inside = all(0 <= r.x0 and r.x1 <= cv.width and 0 <= r.y0 and r.y1 <= cv.height for r in moved)
        if inside and not any(r.intersect(o) for r in moved for o in own):
            new = re.sub(pat, lambda m: (f"RECT {float(m[1]) + dx:.3f} {float(m[2]) + dy:.3f} "
                                         f"{float(m[3]) + dx:.3f} {float(m[4]) + dy:.3f} ;"), body)
            return (text[:p0] + new + text[p1:],
                    f"LEF PIN {pin} ({len(rects)} RECTs on {layer}) moved by ({dx:+.2f}, {dy:+.2f}) um, off every {pin} shape")
    raise DamageError(f"{cv.name}: nowhere to move LEF pin {pin} off its shapes")


def halve_delay(text: str, cell: str) -> tuple[str, str]:
    """Halve the first cell_rise value of `cell` in a Liberty text."""
    block = libparse.cell_text(text, cell)
    start = text.index(block)
    m = re.search(r'cell_rise \("[^"]+"\) \{.*?values \( \\\n\s*"([-0-9.e+]+)', block, re.S)
    if not m:
        raise DamageError(f"{cell}: no cell_rise table in the Liberty")
    v = float(m.group(1))
    a, b = start + m.start(1), start + m.end(1)
    return text[:a] + f"{v / 2:.6g}" + text[b:], f"first cell_rise value {v:g} ns -> {v / 2:g} ns"


# ------------------------------------------------------------------ copies
@dataclass
class Copy:
    id: str
    cell: str
    gds: Path                 # the copy's library GDS
    signoff_gds: Path         # the same plus <cell>__taps
    lef: Path
    liberty: Path
    stages: tuple[str, ...]
    results: dict[str, Stage] = field(default_factory=dict)


def _write_copy(cid: str, cell: str, lib_gds: Path, lef_text: str, lib_text: str, out: Path,
                stages, tpl, edit=None) -> Copy:
    d = out / cid
    d.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(lib_gds))
    if edit:
        edit(ly)
    ly.write(str(d / "nac130.gds"))
    arrays.between_taps(ly, cell, tpl)
    ly.write(str(d / "signoff.gds"))
    (d / "nac130.lef").write_text(lef_text)
    (d / "nac130_tt.lib").write_text(lib_text)
    return Copy(cid, cell, d / "nac130.gds", d / "signoff.gds", d / "nac130.lef", d / "nac130_tt.lib",
                tuple(stages))


def stages_for(view: str) -> tuple[str, ...]:
    return tuple(s for s in STAGES if view in READS[s])


def make_copies(out: Path, catalogue=CATALOGUE, tpl=None) -> tuple[list[Copy], list[Copy]]:
    """Clean copies (one per damaged cell, running the union of its damages'
    stages) and the damaged copies, written under `out`."""
    tpl = tpl or _template.default()
    out.mkdir(parents=True, exist_ok=True)
    names = list(_cells.ALL)
    canv = write_gds(names, out / "clean" / "nac130.gds")
    clean_gds = out / "clean" / "nac130.gds"
    lef_text, lib_text = _lef.library(tpl), LIBERTY.read_text()
    site = tpl.site_width
    damaged = []
    for dmg in catalogue:
        cv = canv[dmg.cell]
        lef_t, lib_t, edit = lef_text, lib_text, None
        if dmg.kind == "spacing":
            edit = lambda ly, cv=cv, dmg=dmg: setattr(dmg, "what", spacing_cut(ly, cv, *dmg.args))
        elif dmg.kind == "contact":
            edit = lambda ly, cv=cv, dmg=dmg: setattr(dmg, "what", remove_contact(ly, cv, *dmg.args))
        elif dmg.kind == "cut":
            edit = lambda ly, cv=cv, dmg=dmg: setattr(dmg, "what", cut_node(ly, cv, *dmg.args))
        elif dmg.kind == "swap":
            def edit(ly, cv=cv, dmg=dmg):
                swap_labels(ly, cv.name, *dmg.args)
                dmg.what = f"pin labels {dmg.args[0]} and {dmg.args[1]} swapped in the layout"
        elif dmg.kind == "lef_pin":
            lef_t, dmg.what = move_lef_pin(lef_text, cv, dmg.args[0], site, tpl.num("tracks", "pitch"))
        elif dmg.kind == "liberty_delay":
            lib_t, dmg.what = halve_delay(lib_text, dmg.cell)
        else:
            raise DamageError(f"unknown damage kind {dmg.kind}")
        damaged.append(_write_copy(dmg.id, dmg.cell, clean_gds, lef_t, lib_t, out, stages_for(dmg.view), tpl, edit))
    clean = []
    for cell in dict.fromkeys(d.cell for d in catalogue):
        st = {s for d in catalogue if d.cell == cell for s in stages_for(d.view)}
        clean.append(_write_copy(f"clean-{cell}", cell, clean_gds, lef_text, lib_text, out,
                                 [s for s in STAGES if s in st], tpl))
    return clean, damaged


# ------------------------------------------------------------------ stages
_fresh: dict[str, str] = {}
_fresh_lock: dict[str, threading.Lock] = {c: threading.Lock() for c in _cells.ALL}


def _fresh_liberty(cell: str, clean_gds: Path, work: Path, tpl) -> str:
    """The cell's tt Liberty group re-simulated from the clean layout (once per cell)."""
    with _fresh_lock[cell]:
        if cell not in _fresh:
            spec = _cells.get(cell)
            pex = netlists.extracted(clean_gds, cell, work / "pex" / cell)
            data = characterise_cell(spec, pex, work, CHAR_CORNERS["tt"], tpl)
            _fresh[cell] = "\n".join(liberty.cell(data, build(spec, tpl), spec))
        return _fresh[cell]


def _naclint_views(c: Copy, work: Path) -> Stage:
    t0 = time.monotonic()
    inp = _nl_library.read_manifest(MANIFEST)
    inp.gds, inp.lef, inp.liberty, inp.cells = c.gds, c.lef, c.liberty, [c.cell]
    lib, rules, _ = _nl_library.load(inp)
    found = [f for f in _nl_runner.run(lib, rules, ["views"], work, {"pex": False})[0] if f.cell == c.cell]
    return Stage(not found, len(found), round(time.monotonic() - t0, 2),
                 "; ".join(f.message for f in found[:3]) or "views agree")


def run_copy(c: Copy, clean_gds: Path, out: Path, tpl) -> Copy:
    work = out / c.id / "work"
    spec = _cells.get(c.cell)
    top = f"{c.cell}__taps"
    for s in c.stages:
        if s == "drc_magic":
            r = flow._stage(magic.drc(c.signoff_gds, top, work / s))
        elif s == "drc_klayout":
            r = flow._stage(klayout_deck.run_deck(c.signoff_gds, top, work / s))
        elif s == "lvs":
            r = flow.lvs_stage(c.cell, c.signoff_gds, work)
        elif s == "sim_tt":
            pex = magic.extract(c.signoff_gds, c.cell, work / "pex", parasitic=True)
            r = flow.sim_stage(spec, pex.spice, "tt", work, tpl) if pex.ok else \
                Stage(False, 1, pex.seconds, f"parasitic extraction: {pex.message}")
        elif s == "naclint_views":
            r = _naclint_views(c, work / s)
        elif s == "liberty_regen":
            t0 = time.monotonic()
            fresh = _fresh_liberty(c.cell, clean_gds, out / "charlib", tpl)
            diffs = libparse.compare(libparse.cell_text(c.liberty.read_text(), c.cell), fresh, REGEN_RTOL)
            r = Stage(not diffs, len(diffs), round(time.monotonic() - t0, 2),
                      "; ".join(diffs[:2]) or f"re-simulation agrees within {REGEN_RTOL:g}")
        c.results[s] = r
    return c


def verdict(dmg: Damage, c: Copy) -> tuple[bool, list[str]]:
    """(ok, reasons): the damage was caught, by the expected stage(s)."""
    failed = [s for s, r in c.results.items() if r.ok is False]
    why = []
    if not failed:
        why.append(f"{dmg.id}: passed every stage ({', '.join(c.results)})")
    hit = [s for s in dmg.expect if s in failed]
    if (dmg.expect_all and len(hit) < len(dmg.expect)) or not hit:
        why.append(f"{dmg.id}: expected {(' and ' if dmg.expect_all else ' or ').join(dmg.expect)} "
                   f"to fail; failed: {', '.join(failed) or 'none'}")
    return not why, why


def run(out: Path, jobs: int, catalogue=CATALOGUE) -> dict:
    tpl = _template.default()
    t0 = time.monotonic()
    out = out.resolve()
    if out.exists():
        shutil.rmtree(out)
    clean, damaged = make_copies(out, catalogue, tpl)
    clean_gds = out / "clean" / "nac130.gds"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda c: run_copy(c, clean_gds, out, tpl), clean + damaged))
    problems = [f"clean {c.cell}: {s} fails: {r.message}" for c in clean for s, r in c.results.items() if r.ok is False]
    for dmg, c in zip(catalogue, damaged):
        problems += verdict(dmg, c)[1]
    return {"clean": clean, "damaged": list(zip(catalogue, damaged)), "problems": problems,
            "seconds": round(time.monotonic() - t0, 1), "jobs": jobs}


# ------------------------------------------------------------------ report
def _mark(r: Stage | None) -> str:
    return "-" if r is None else ("pass" if r.ok else "**FAIL**")


def report(res: dict) -> str:
    L = ["# nac130 damaged copies (issue 8)", "",
         "Regenerate: `make damage` (runs `python -m nac130.signoff.damage --jobs 2 --report reports/damage.md`).", "",
         f"Run: {len(res['damaged'])} damaged copies + {len(res['clean'])} clean controls, "
         f"{res['jobs']} jobs on {cpus()} CPUs, wall time **{res['seconds']} s**.", "",
         "Each copy is the whole generated library (GDS of every cell, `nac130.lef.library()`, "
         "`lib/nac130_tt.lib`) with one edit, in `build/damage/<id>/`. Stages run on a copy when they read "
         "the damaged view (`-`: the view they read is the clean one, covered by the clean control). "
         "drc_magic / drc_klayout: Magic `drc(full)` and the kit's `sky130A_mr.drc` on the cell between taps; "
         "lvs: Magic extraction vs `cells/schematics/` in netgen; sim_tt: parasitic extraction, ngspice tt "
         "vs the Verilog model (and the MCML swing/skew limits); naclint_views: `naclint` views check "
         "(LEF vs GDS vs Liberty vs schematic); liberty_regen: the cell re-characterised at tt from the clean "
         f"layout and compared with the copy's Liberty (rtol {REGEN_RTOL:g}).", "",
         "## Clean controls", "", "| cell | " + " | ".join(STAGES) + " |", "|---" * (len(STAGES) + 1) + "|"]
    for c in res["clean"]:
        L.append(f"| {c.cell} | " + " | ".join(_mark(c.results.get(s)) for s in STAGES) + " |")
    L += ["", "## Damaged copies", "", "| class | cell | damage | " + " | ".join(STAGES) + " | caught by | expected |",
          "|---" * (len(STAGES) + 5) + "|"]
    for dmg, c in res["damaged"]:
        caught = [s for s, r in c.results.items() if r.ok is False]
        ok, _ = verdict(dmg, c)
        exp = (" and " if dmg.expect_all else " or ").join(dmg.expect)
        L.append(f"| {dmg.cls} | {dmg.cell} | {dmg.what} | " + " | ".join(_mark(c.results.get(s)) for s in STAGES)
                 + f" | {', '.join(caught) or '**none**'} | {exp} ({'met' if ok else '**NOT MET**'}) |")
    L += ["", "## What the catching stage said", ""]
    for dmg, c in res["damaged"]:
        for s, r in c.results.items():
            if r.ok is False:
                L.append(f"- {dmg.id} {s}: {r.message[:200]}")
    L += ["", "## Problems", ""] + ([f"- {p}" for p in res["problems"]] or ["none"])
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    exit_unless_kit("damage")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=REPO / "build" / "damage")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report", type=Path, help="write the markdown report here")
    a = ap.parse_args(argv)
    os.environ.setdefault("TMPDIR", "/tmp")
    try:
        res = run(a.out, a.jobs)
    except DamageError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for c in res["clean"]:
        print(f"clean   {c.cell:22s} " + " ".join(f"{s}={_mark(r).strip('*')}" for s, r in c.results.items()))
    for dmg, c in res["damaged"]:
        caught = [s for s, r in c.results.items() if r.ok is False]
        print(f"class {dmg.cls} {dmg.cell:22s} {dmg.kind:14s} caught by: {', '.join(caught) or 'NONE'}")
    for p in res["problems"]:
        print(f"PROBLEM {p}")
    print(f"damage: {len(res['damaged'])} copies, {len(res['problems'])} problems in {res['seconds']} s "
          f"with {res['jobs']} jobs")
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(report(res))
        print(f"wrote {a.report}")
    return 1 if res["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
