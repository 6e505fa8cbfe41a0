"""What Magic and the kit's KLayout deck say at the spot of a naclint finding.

Every reviewed spot (a cell alone, or two cells abutted as a finding describes)
is placed in one flat review top cell, each in its own slot far from the others, so
Magic's full DRC and the deck (sky130A_mr.drc) run once each over all of them.
Each tool marker is mapped back to its slot and to the slot's own coordinates,
the frame naclint's findings use.

    python -m naclint.crosscheck --gds G --spot CELL --spot "A|B" --spot "A|B~" --out F.json

A spot "A|B~" places B mirrored (about its own y axis) to the right of A; "A~|B"
mirrors A.  Output: {spot: {"magic": [[rule, x0, y0, x1, y1]...], "deck": [...]}}.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from nac130.signoff import klayout_deck, magic
from nac130.signoff.tools import run_tool

PITCH = 60.0          # um between review slots: farther than any DRC interaction
TOP = "naclint_review"
_BOX = "NACLINT_BOX"


def spot_cells(layout: kdb.Layout, spec: str) -> list[tuple[str, bool, float]]:
    """[(cell, mirrored, x um)] of a spot spec."""
    out, x = [], 0.0
    for part in spec.split("|"):
        name, mir = part.rstrip("~"), part.endswith("~")
        c = layout.cell(name)
        if c is None:
            raise SystemExit(f"naclint.crosscheck: error: no cell {name} in the GDS")
        out.append((name, mir, x))
        bb = c.dbbox()
        x += round(bb.right if outline(layout, c) is None else outline(layout, c).right, 3)
    return out


def outline(layout: kdb.Layout, c: kdb.Cell) -> kdb.DBox | None:
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) in ((235, 4), (236, 0)) and not c.shapes(li).is_empty():
            return c.dbbox_per_layer(li)
    return None


def build(gds: Path, spots: list[str], out: Path) -> dict[str, tuple[float, float]]:
    """Write the review GDS; return {spot: slot origin (um)}."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.create_cell(TOP)
    origins = {}
    for k, spec in enumerate(spots):
        ox, oy = (k % 6) * PITCH, (k // 6) * PITCH
        origins[spec] = (ox, oy)
        for name, mir, x in spot_cells(ly, spec):
            c = ly.cell(name)
            w = (outline(ly, c) or c.dbbox()).width()
            t = kdb.DCplxTrans(1, 180, True, ox + x + w, oy) if mir else kdb.DCplxTrans(ox + x, oy)
            top.insert(kdb.DCellInstArray(c.cell_index(), t))
    # flat: Magic reports a subcell's own errors once per cell, not per placement
    top.flatten(True)
    ly.write(str(out))
    return origins


def _slot(origins: dict[str, tuple[float, float]], x: float, y: float) -> tuple[str, float, float] | None:
    for spec, (ox, oy) in origins.items():
        if ox - PITCH / 3 <= x < ox + PITCH * 2 / 3 and oy - PITCH / 3 <= y < oy + PITCH * 2 / 3:
            return spec, x - ox, y - oy
    return None


def magic_markers(gds: Path, workdir: Path) -> list[tuple[str, float, float, float, float]]:
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "review_drc.tcl"
    script.write_text(f"""gds read {{{gds}}}
load {TOP}
select top cell
set s [cif scale out]
drc style drc(full)
drc euclidean on
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{
        puts "{_BOX}\\t[expr [lindex $b 0]*$s]\\t[expr [lindex $b 1]*$s]\\t[expr [lindex $b 2]*$s]\\t[expr [lindex $b 3]*$s]\\t[string map {{"\\n" " "}} $why]"
    }}
}}
puts "{magic.SENTINEL}"
quit -noprompt
""")
    run = run_tool(magic._magic_cmd(script), workdir / "review_drc.log", cwd=workdir)
    if magic.SENTINEL not in run.text:
        raise SystemExit(f"naclint.crosscheck: error: Magic did not finish (log {run.log})")
    out = []
    for m in re.finditer(rf"^{_BOX}\t(\S+)\t(\S+)\t(\S+)\t(\S+)\t(.*)$", run.text, re.M):
        out.append((m.group(5).strip(), *map(float, m.group(1, 2, 3, 4))))
    return out


def deck_markers(gds: Path, workdir: Path) -> list[tuple[str, float, float, float, float]]:
    res = klayout_deck.run_deck(gds, TOP, workdir, threads=2)
    report = workdir / f"{TOP}.lyrdb"
    if not report.is_file():
        raise SystemExit(f"naclint.crosscheck: error: deck wrote no report ({res.message}, log {res.log})")
    db = rdb.ReportDatabase("")
    db.load(str(report))
    cats = {c.rdb_id(): c.name() for c in categories(db)}
    out = []
    for it in db.each_item():
        for v in it.each_value():
            g = v.box() if v.is_box() else v.polygon().bbox() if v.is_polygon() else \
                v.edge_pair().bbox() if v.is_edge_pair() else v.edge().bbox() if v.is_edge() else None
            if g is not None:
                out.append((cats.get(it.category_id(), "?"), g.left, g.bottom, g.right, g.top))
    return out


def categories(db: rdb.ReportDatabase):
    stack = list(db.each_category())
    while stack:
        c = stack.pop()
        yield c
        stack += list(c.each_sub_category())


def run(gds: Path, spots: list[str], workdir: Path) -> dict[str, dict[str, list]]:
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    review = workdir / "review.gds"
    origins = build(gds.resolve(), spots, review)
    res: dict[str, dict[str, list]] = {s: {"magic": [], "deck": []} for s in spots}
    for tool, marks in (("magic", magic_markers(review, workdir)), ("deck", deck_markers(review, workdir))):
        for rule, x0, y0, x1, y1 in marks:
            hit = _slot(origins, (x0 + x1) / 2, (y0 + y1) / 2)
            if hit:
                spec, _, _ = hit
                ox, oy = origins[spec]
                res[spec][tool].append([rule, round(x0 - ox, 3), round(y0 - oy, 3),
                                        round(x1 - ox, 3), round(y1 - oy, 3)])
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="naclint.crosscheck", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--spot", action="append", required=True)
    ap.add_argument("--workdir", type=Path, default=Path("build/naclint/crosscheck"))
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    res = run(a.gds, a.spot, a.workdir)
    a.out.write_text(json.dumps(res, indent=1))
    for s, r in res.items():
        print(f"{s}: magic {len(r['magic'])} marker(s), deck {len(r['deck'])} marker(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
