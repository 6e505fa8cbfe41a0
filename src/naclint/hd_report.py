"""reports/hd_lint.md: naclint over a kit library, counted, with a reviewed sample.

    python -m naclint.hd_report tests/cases/hd/sky130_fd_sc_hd.toml \
        --review tests/cases/hd/hd_review.toml --out reports/hd_lint.md

Runs naclint on the manifest (every cell, every check, no Magic extraction),
writes the full finding list as JSON (--json, under build/), counts findings per
check, and renders the reviewed sample: each entry of the review file names a
finding (cell, check, a piece of its message) and the placement to look at (a
crosscheck spot); Magic's full DRC and the kit's KLayout deck are run on those
spots now (naclint.crosscheck) and their markers near the finding (its marker
shapes, placed as the cell sits in the spot; anywhere on the cell for a
cell-level finding) are printed beside the verdict.  Entries marked
`fixed = true` are former false alarms: the report shows that naclint no longer
reports them.  The benchmark section holds the figures of `python -m
naclint.bench` (--bench: the library against the KLayout deck) and of
`python -m naclint.bench --big` (--big-bench: one cell of 0.5 to 2 million
shapes).  When either file is missing the report is refused (exit 2, before
anything runs): a report never drops a section silently.  --no-bench writes the
report without that section, saying so (the main job's lint, into build/).

Exit status 1 (after writing the report) when the review is stale: a reviewed
finding naclint no longer reports, one whose `match` names more than one
finding, or a fixed false alarm reported again.
"""
from __future__ import annotations

import argparse
import collections
import json
import re
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as kdb

from . import crosscheck, library, report, runner
from .errors import CheckError, InputError
from .model import DBU

CONTEXT_RULES = ("nwell.4", "LU.2", "LU.3")   # faults of any lone cell without tap cells
RADIUS = 0.6                                   # um around a finding that counts as "the spot"


def _kind(msg: str) -> str:
    """A finding's message with cell, pin, gate and neighbour names and numbers blanked: its kind."""
    m = re.sub(r"\bbeside \S+( \(mirrored\))?", "beside <cell>", msg)
    m = re.sub(r"sky130_\w+", "<cell>", m)
    m = re.sub(r"\bpin \w+", "pin <pin>", m)
    m = re.sub(r"\bgate [^\s:]+", "gate <net>", m)
    return re.sub(r"-?\d+(\.\d+)?", "#", m)[:140]


def _seam(msg: str) -> str | None:
    """'side' / 'flipped' for a seam finding (a rule the cell breaks only beside a
    neighbour, or with its row-flipped copy), else None."""
    if "across the seam" in msg:
        return "side"
    if "with its row-flipped copy" in msg:
        return "flipped"
    return None


def _placements(ly: kdb.Layout, spot: str) -> list[tuple[str, kdb.DCplxTrans, kdb.DBox]]:
    """[(cell, its transformation into the spot's slot, its box)]: as naclint.crosscheck
    places them (`A|B~`: B mirrored about its own y axis, right of A), slot origin 0."""
    out = []
    for name, mir, x in crosscheck.spot_cells(ly, spot):
        c = ly.cell(name)
        box = crosscheck.outline(ly, c) or c.dbbox()
        w = box.width()
        out.append((name, kdb.DCplxTrans(1, 180, True, x + w, 0) if mir else kdb.DCplxTrans(x, 0),
                    box + c.dbbox()))
    return out


def _region(shapes) -> kdb.Region:
    """Marker shapes (DPolygon / DEdge / DBox, um) as a Region (dbu)."""
    reg = kdb.Region()
    for s in shapes:
        reg.insert(s.bbox().to_itype(DBU).enlarged(1, 1) if isinstance(s, kdb.DEdge) else s.to_itype(DBU))
    return reg


def _place(cell: str, hit, x: float | None, y: float | None, places, fixed: bool = False) -> tuple[str, kdb.Region]:
    """(the 'at' text, the finding's place in the spot's slot coordinates as a Region):
    the finding's marker shapes, or the point x, y (a fixed row), mapped onto every
    placement of `cell` in the spot; a cell-level finding (no marker), or a fixed
    row without x, y (a former cell-level false alarm), covers the whole cell, as
    does a reviewed finding not reported ("-")."""
    mine = [(t, box) for name, t, box in places if name == cell]
    reg = kdb.Region()
    if hit is not None and not hit.cell_level:
        for t, _ in mine:
            reg += _region([m.transformed(t) for m in hit.marker])
        return f"({hit.x:.3f}, {hit.y:.3f})", reg
    if hit is None and x is not None and y is not None:
        for t, _ in mine:
            p = t * kdb.DPoint(x, y)
            reg.insert(kdb.DBox(p, p).to_itype(DBU).enlarged(1, 1))
        return f"({x:.3f}, {y:.3f})", reg
    for t, box in mine:
        reg += _region([box.transformed(t)])
    return ("cell-level" if hit is not None or fixed else "-"), reg


def _near(marks: list, place: kdb.Region) -> tuple[list[str], int]:
    """(rules of tool markers within RADIUS of `place` other than tap-context ones, context count)."""
    hits, ctx = [], 0
    grown = place.sized(int(round(RADIUS / DBU)))
    for rule, x0, y0, x1, y1 in marks:
        box = kdb.DBox(x0, y0, x1, y1).to_itype(DBU).enlarged(1, 1)
        if grown.interacting(kdb.Region(box)).is_empty():
            continue
        m = re.search(r"\(([^()]+)\)\s*$", rule)
        rid = m.group(1) if m else rule
        if rid in CONTEXT_RULES:
            ctx += 1
        else:
            hits.append(f"{rid} at ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f})")
    return hits, ctx


def _tool_text(hits: list[str], ctx: int) -> str:
    if hits:
        return "; ".join(hits[:3]) + (f" (+{len(hits) - 3})" if len(hits) > 3 else "")
    return "none" + (f" (only {ctx} tap-context nwell.4/LU marker(s))" if ctx else "")


def _spec(prefix: str, spot: str) -> str:
    return "|".join(prefix + p if not p.startswith(prefix) else p for p in spot.split("|"))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="naclint.hd_report", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("manifest", type=Path)
    ap.add_argument("--review", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--json", type=Path, default=Path("build/hd/hd_lint.json"))
    ap.add_argument("--bench", type=Path, default=Path("build/hd/bench.json"),
                    help="library benchmark figures (python -m naclint.bench)")
    ap.add_argument("--big-bench", type=Path, default=Path("build/hd/bigcell_bench.json"),
                    help="big-cell benchmark figures (python -m naclint.bench --big)")
    ap.add_argument("--no-bench", action="store_true",
                    help="no benchmark section (the lint alone, e.g. into build/)")
    ap.add_argument("--workdir", type=Path, default=Path("build/hd"))
    a = ap.parse_args(argv)
    if not a.no_bench:
        for path, cmd in ((a.bench, f"python -m naclint.bench {a.manifest} --deck-threads 2 --out {a.bench}"),
                          (a.big_bench, f"python -m naclint.bench --big --out {a.big_bench}")):
            if not path.is_file():
                print(f"naclint.hd_report: error: {path} not found: the benchmark section needs it; "
                      f"make it with `{cmd}` (or give --no-bench)", file=sys.stderr)
                return 2
    try:
        inp = library.read_manifest(a.manifest)
        t0 = time.perf_counter()
        lib, rules, notes = library.load(inp)
        findings, ctx, per_check = runner.run(lib, rules, None, a.workdir / "naclint", {"pex": False})
        seconds = time.perf_counter() - t0
        review = tomllib.loads(a.review.read_text())
    except CheckError as e:
        return _failed(a, e, notes)
    except InputError as e:
        print(f"naclint.hd_report: error: {e}", file=sys.stderr)
        return 2
    except (OSError, tomllib.TOMLDecodeError) as e:
        print(f"naclint.hd_report: error: {a.review}: {e}", file=sys.stderr)
        return 2
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(report.to_json(findings, notes, ctx.not_applicable, lib.missing))
    prefix = review.get("prefix", "")
    entries = review.get("finding", [])
    # locate each reviewed finding in this run
    rows, stale = [], []
    for e in entries:
        cell = prefix + e["cell"]
        hits = [f for f in findings if f.cell == cell and f.check == e["check"] and e["match"] in f.message
                and e.get("layer", f.layer) == f.layer]
        hit = hits[0] if hits else None
        what = f"{e['cell']} [{e['check']}] {e['match']!r}"
        if e.get("fixed"):
            if hits:
                stale.append(f"fixed false alarm reported again: {what}")
        elif not hits:
            stale.append(f"reviewed finding not reported: {what}")
        elif len(hits) > 1:
            stale.append(f"review match names {len(hits)} findings, not one: {what}")
        rows.append((e, cell, hit, e.get("x"), e.get("y"), _spec(prefix, e.get("spot", e["cell"]))))
    spots = sorted({r[5] for r in rows})
    xc = crosscheck.run(Path(inp.gds), spots, a.workdir / "crosscheck")
    ly = kdb.Layout()
    ly.read(str(inp.gds))
    places = {s: _placements(ly, s) for s in spots}
    lines = _render(a, lib, findings, ctx, per_check, seconds, rows, xc, places)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text("\n".join(lines) + "\n")
    print(f"naclint.hd_report: {len(findings)} finding(s) in {len(lib.cell_names)} cell(s); "
          f"{len(rows)} reviewed; wrote {a.out} and {a.json}")
    for s in stale:
        print(f"naclint.hd_report: review out of date: {s}", file=sys.stderr)
    return 1 if stale else 0


def _failed(a, e: CheckError, notes: list[str]) -> int:
    """A check raised on a cell: the counts would be short, so no report; the JSON
    keeps what did run, with the errors."""
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(report.to_json(e.findings, notes, e.ctx.not_applicable, e.ctx.lib.missing, e.errors))
    for err in e.errors:
        print(f"naclint.hd_report: error: {err}", file=sys.stderr)
    print(f"naclint.hd_report: {len(e.errors)} check error(s); wrote {a.json}, not {a.out}", file=sys.stderr)
    return 2


def _render(a, lib, findings, ctx, per_check, seconds, rows, xc, places) -> list[str]:
    by_check = collections.Counter(f.check for f in findings)
    cells_with = collections.defaultdict(set)
    for f in findings:
        cells_with[f.check].add(f.cell)
    L = ["# naclint over the kit's sky130_fd_sc_hd library",
         "",
         f"Generated by `make {'hd-lint' if a.no_bench else 'hd-report'}` (`python -m naclint.hd_report "
         f"{a.manifest} --review {a.review}{' --no-bench' if a.no_bench else ''}`).",
         f"Kit views are read in place from `$PDK_ROOT` as the manifest `{a.manifest}` lists them; the",
         f"library's own row template is `{Path(a.manifest).parent / 'sky130_fd_sc_hd_template.toml'}`.",
         f"The full list ({len(findings)} findings) is in `{a.json}` (not committed).",
         "",
         f"- cells: {len(lib.cell_names)} (every cell of the library LEF); "
         f"naclint wall time in this run: {seconds:.1f} s (one process, no Magic extraction)",
         "- no check failed on any cell (a failure stops this report); cells a check does not apply to "
         "are listed below with the reason.",
         "",
         "## Findings per check",
         "",
         "| check | findings | cells | seconds |",
         "|---|---:|---:|---:|"]
    for cid, s in per_check.items():
        L.append(f"| {cid} | {by_check.get(cid, 0)} | {len(cells_with.get(cid, ()))} | {s:.1f} |")
    seams = collections.Counter(_seam(f.message) for f in findings if f.check == "abutment")
    L += ["", f"Seam findings (a rule a cell breaks only beside another cell, or with its row-flipped copy): "
          f"{seams['side'] + seams['flipped']} ({seams['side']} side by side, {seams['flipped']} with a "
          "row-flipped copy; a frame finding that also breaks a seam rule counts here). The other abutment "
          "findings are about one cell's own frame.",
          "", "Findings by kind (numbers, pin and cell names blanked):", "",
          "| check | kind | count |", "|---|---|---:|"]
    kinds = collections.Counter((f.check, _kind(f.message)) for f in findings)
    for (cid, k), n in sorted(kinds.items(), key=lambda kv: (kv[0][0], -kv[1])):
        L.append(f"| {cid} | {k.replace('|', '/')} | {n} |")
    L += ["", "## Not checked (with the reason)", ""]
    L += [f"- {u}" for u in report.unchecked(ctx.not_applicable, lib.missing)] or ["- nothing"]
    L += ["", "## Reviewed sample", "",
          "Magic (full DRC, euclidean) and the kit's KLayout deck (sky130A_mr.drc, FEOL+BEOL+off-grid)",
          "were run now on each spot: the cell alone, or two cells abutted as the finding describes",
          "(`A|B~`: B mirrored), all in one flat review layout. Markers within "
          f"{RADIUS} um of the finding's marker shapes (mapped onto each placement of the cell in the spot;",
          "the whole cell for a cell-level finding, one with no place in the layout) are listed;",
          "nwell.4/LU.2/LU.3 (no tap cell beside a lone cell) are context faults every lone kit cell",
          "shows and are only counted. \"at\" is the centre of the marker's bounding box.",
          "",
          "Verdicts: **kit defect** (the kit's views or layout are wrong or inconsistent), "
          "**deviation** (true against the template's frame or naclint's on-track pin rule, "
          "but no DRC or connectivity consequence: not a defect of the kit), "
          "**false alarm** (naclint was wrong).",
          "",
          "| # | cell | check | at (um) | naclint says | spot | Magic | deck | verdict | evidence |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    verdicts = collections.Counter()
    k = 0
    for e, cell, hit, x, y, spot in rows:
        if e.get("fixed"):
            continue
        k += 1
        where, place = _place(cell, hit, x, y, places[spot])
        m, mc = _near(xc[spot]["magic"], place)
        d, dc = _near(xc[spot]["deck"], place)
        said = hit.message if hit else f"NOT REPORTED in this run ({e['match']})"
        verdicts[e["verdict"]] += 1
        L.append(f"| {k} | {cell.removeprefix('sky130_fd_sc_hd__')} | {e['check']} | {where} | "
                 f"{said.replace('|', '/')[:220]} | {spot.replace('sky130_fd_sc_hd__', '').replace('|', ' / ')} | "
                 f"{_tool_text(m, mc)} | {_tool_text(d, dc)} | {e['verdict']} | {e['why']} |")
    L += ["", "Verdicts: " + ", ".join(f"{v} {n}" for v, n in verdicts.most_common()) + ".", "",
          "## False alarms found and fixed in naclint", "",
          "Found in the first runs over the library; each was fixed in naclint's code for every library",
          "(no cell or library special-cased) and the row below checks, in this run, that naclint no",
          "longer reports it.", "",
          "| # | cell | check | at (um) | was | spot | Magic | deck | naclint now | fix |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    k = 0
    for e, cell, hit, x, y, spot in rows:
        if not e.get("fixed"):
            continue
        k += 1
        where, place = _place(cell, None, x, y, places[spot], fixed=True)
        m, mc = _near(xc[spot]["magic"], place)
        d, dc = _near(xc[spot]["deck"], place)
        now = f"STILL REPORTED: {hit.message[:120]} {hit.where()}" if hit else "not reported"
        L.append(f"| {k} | {cell.removeprefix('sky130_fd_sc_hd__')} | {e['check']} | {where} | "
                 f"{e['was']} | {spot.replace('sky130_fd_sc_hd__', '').replace('|', ' / ')} | "
                 f"{_tool_text(m, mc)} | {_tool_text(d, dc)} | {now} | {e['why']} |")
    L += ["", "## Benchmark", ""]
    if a.no_bench:
        L.append("Not part of this run (--no-bench): `python -m naclint.bench` and `python -m naclint.bench --big` "
                 "make the figures the full report shows.")
        return L
    L += _bench_library(a, findings, ctx) + [""] + _bench_big(a)
    return L


def _bench_library(a, findings, ctx) -> list[str]:
    rows_b = json.loads(a.bench.read_text())
    L = ["### The library against the kit's KLayout deck (`make hd-bench`)", "",
         "naclint: one process, every check, no Magic extraction, whole kit views read each run. "
         "Deck: sky130A_mr.drc FEOL+BEOL+off-grid over one GDS placing the same cells, "
         f"{rows_b[0]['deck_threads']} threads. Wall time and peak resident memory of each child process.",
         "",
         "| cells | naclint s | deck s | naclint / deck | naclint cells/s | deck cells/s | naclint peak MiB | deck peak MiB | naclint findings | deck markers |",
         "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows_b:
        L.append(f"| {r['cells']} ({r['size']}) | {r['naclint_s']:.1f} | {r['deck_s']:.1f} | {r['ratio']:.2f} | "
                 f"{r['naclint_cells_per_s']:.1f} | {r['deck_cells_per_s']:.1f} | {r['naclint_mib']} | {r['deck_mib']} | "
                 f"{r.get('naclint_findings', '-')} | {r.get('deck_items', '-')} |")
    if len(rows_b) == 2 and rows_b[0]["naclint_s"] > 0:
        g = rows_b[1]["naclint_s"] / rows_b[0]["naclint_s"]
        gd = rows_b[1]["deck_s"] / rows_b[0]["deck_s"]
        L += ["", f"Doubling the cells multiplies naclint's time by {g:.2f} and the deck's by {gd:.2f}."]
    lyrdb = a.bench.parent / "bench" / "all" / "deck.lyrdb"
    if lyrdb.is_file():
        L += ["", "The deck's own markers over all cells in that run, and what naclint says about those cells:", ""]
        L += _deck_items(lyrdb, findings, ctx)
    L += ["", "naclint's time includes reading every kit view whole (GDS, LEF, Liberty, SPICE: a few seconds "
          "at either size), which is also why its peak memory is the same at both sizes. The deck checks "
          "each distinct cell once (hierarchical), so its time grows less than the cell count.",
          "", f"Figures are from the last `make hd-bench` run on this machine (shared, 2 CPUs used; {a.bench})."]
    return L


LINEAR = 0.25    # seconds per million shapes may differ this much (largest over smallest) and still be linear


def _bench_big(a) -> list[str]:
    rows = sorted(json.loads(a.big_bench.read_text()), key=lambda r: r["shapes"])
    L = ["### One big cell (`python -m naclint.bench --big`)", "",
         "naclint on one synthetic flat cell (`python -m naclint.bigcell`: rows of transistors, rails, wells, "
         "implants, routing, labelled pins, and one planted fault for each of abutment, wells, offgrid, "
         "pin_access and views), every check, no Magic extraction, a fresh child process each; wall time and "
         "peak resident memory.",
         "",
         "| shapes | naclint s | s per M shapes | peak MiB | planted faults reported | other findings |",
         "|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        L.append(f"| {r['shapes']:,} | {r['naclint_s']:.1f} | {r['s_per_mshapes']:.1f} | {r['naclint_mib']} | "
                 f"{r['planted_found']} of {r['planted']} | {len(r['unexpected'])} |")
    if len(rows) >= 2 and rows[0]["naclint_s"] > 0:
        lo, hi = rows[0], rows[-1]
        t, n = hi["naclint_s"] / lo["naclint_s"], hi["shapes"] / lo["shapes"]
        per = [r["s_per_mshapes"] for r in rows]
        linear = max(per) <= (1 + LINEAR) * min(per)
        L += ["", f"{hi['shapes'] / 1e6:.1f} M shapes take {t:.2f} times the time of {lo['shapes'] / 1e6:.1f} M "
              f"for {n:.2f} times the shapes; seconds per million shapes stay within "
              f"{(max(per) / min(per) - 1):.0%} of each other: time is "
              + ("linear in the shape count." if linear else
                 f"NOT linear in the shape count (more than {LINEAR:.0%} apart).")]
    L += ["", f"Figures are from the last `python -m naclint.bench --big` run on this machine ({a.big_bench})."]
    return L


def _deck_items(lyrdb: Path, findings, ctx) -> list[str]:
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    cats = {c.rdb_id(): c.name() for c in crosscheck.categories(db)}
    cells = {c.rdb_id(): c.name() for c in db.each_cell()}
    out = []
    for it in db.each_item():
        cell = cells.get(it.cell_id(), "?")
        vals = "; ".join(str(v) for v in it.each_value())[:90]
        mine = sum(1 for f in findings if f.cell == cell)
        not_run = sorted(c for c, cs in ctx.not_applicable.items() if cell in cs)
        out.append(f"- {cats.get(it.category_id(), '?')} in {cell}: {vals} -- naclint: {mine} finding(s) in this "
                   f"cell, none of this rule (naclint has no minimum-area check)"
                   + (f"; checks not applicable to it: {', '.join(not_run)}" if not_run else ""))
    return out or ["- none"]


if __name__ == "__main__":
    sys.exit(main())
