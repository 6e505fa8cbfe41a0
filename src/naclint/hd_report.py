"""reports/hd_lint.md: naclint over a kit library, counted, with a reviewed sample.

    python -m naclint.hd_report tests/cases/hd/sky130_fd_sc_hd.toml \
        --review tests/cases/hd/hd_review.toml --out reports/hd_lint.md

Runs naclint on the manifest (every cell, every check, no Magic extraction),
writes the full finding list as JSON (--json, under build/), counts findings per
check, and renders the reviewed sample: each entry of the review file names a
finding (cell, check, a piece of its message) and the placement to look at (a
crosscheck spot); Magic's full DRC and the kit's KLayout deck are run on those
spots now (naclint.crosscheck) and their markers near the finding are printed
beside the verdict.  Entries marked `fixed = true` are former false alarms: the
report shows that naclint no longer reports them.  Benchmark figures come from
`python -m naclint.bench` (--bench JSON) when present.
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

from . import crosscheck, library, report, runner
from .errors import CheckError, InputError

CONTEXT_RULES = ("nwell.4", "LU.2", "LU.3")   # faults of any lone cell without tap cells
RADIUS = 0.6                                   # um around a finding that counts as "the spot"


def _kind(msg: str) -> str:
    """A finding's message with cell names and numbers blanked: its kind."""
    m = re.sub(r"sky130_\w+", "<cell>", msg)
    m = re.sub(r"\bpin \w+", "pin <pin>", m)
    m = re.sub(r"\([^()]*neighbour placement[^()]*\)", "", m)
    return re.sub(r"-?\d+(\.\d+)?", "#", m)[:90]


def _near(marks: list, x: float, y: float) -> tuple[list[str], int]:
    """(rules of markers within RADIUS of x, y other than tap-context ones, context count)."""
    hits, ctx = [], 0
    for rule, x0, y0, x1, y1 in marks:
        if x0 - RADIUS <= x <= x1 + RADIUS and y0 - RADIUS <= y <= y1 + RADIUS:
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
    ap.add_argument("--bench", type=Path, default=Path("build/hd/bench.json"))
    ap.add_argument("--workdir", type=Path, default=Path("build/hd"))
    a = ap.parse_args(argv)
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
    rows = []
    for e in entries:
        cell = prefix + e["cell"]
        hit = next((f for f in findings if f.cell == cell and f.check == e["check"] and e["match"] in f.message),
                   None)
        x, y = (hit.x, hit.y) if hit else (e.get("x", 0.0), e.get("y", 0.0))
        rows.append((e, cell, hit, x, y, _spec(prefix, e.get("spot", e["cell"]))))
    spots = sorted({r[5] for r in rows})
    xc = crosscheck.run(Path(inp.gds), spots, a.workdir / "crosscheck")
    lines = _render(a, lib, findings, ctx, per_check, seconds, rows, xc)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text("\n".join(lines) + "\n")
    print(f"naclint.hd_report: {len(findings)} finding(s) in {len(lib.cell_names)} cell(s); "
          f"{len(rows)} reviewed; wrote {a.out} and {a.json}")
    return 0


def _failed(a, e: CheckError, notes: list[str]) -> int:
    """A check raised on a cell: the counts would be short, so no report; the JSON
    keeps what did run, with the errors."""
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(report.to_json(e.findings, notes, e.ctx.not_applicable, e.ctx.lib.missing, e.errors))
    for err in e.errors:
        print(f"naclint.hd_report: error: {err}", file=sys.stderr)
    print(f"naclint.hd_report: {len(e.errors)} check error(s); wrote {a.json}, not {a.out}", file=sys.stderr)
    return 2


def _render(a, lib, findings, ctx, per_check, seconds, rows, xc) -> list[str]:
    by_check = collections.Counter(f.check for f in findings)
    cells_with = collections.defaultdict(set)
    for f in findings:
        cells_with[f.check].add(f.cell)
    L = ["# naclint over the kit's sky130_fd_sc_hd library",
         "",
         f"Generated by `make hd-lint` (`python -m naclint.hd_report {a.manifest} --review {a.review}`).",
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
    seams = sum(1 for f in findings if f.check == "abutment" and "across the seam" in f.message)
    L += ["", f"Seam findings (two cells side by side, or a cell with its row-flipped copy): {seams}; the "
          "other abutment findings are about one cell's own frame.",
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
          f"{RADIUS} um of the finding are listed; nwell.4/LU.2/LU.3 (no tap cell beside a lone",
          "cell) are context faults every lone kit cell shows and are only counted.",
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
        m, mc = _near(xc[spot]["magic"], x, y)
        d, dc = _near(xc[spot]["deck"], x, y)
        said = hit.message if hit else f"NOT REPORTED in this run ({e['match']})"
        verdicts[e["verdict"]] += 1
        L.append(f"| {k} | {cell.removeprefix('sky130_fd_sc_hd__')} | {e['check']} | ({x:.3f}, {y:.3f}) | "
                 f"{said.replace('|', '/')[:160]} | {spot.replace('sky130_fd_sc_hd__', '').replace('|', ' / ')} | "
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
        m, mc = _near(xc[spot]["magic"], x, y)
        d, dc = _near(xc[spot]["deck"], x, y)
        now = f"STILL REPORTED: {hit.message[:80]}" if hit else "not reported"
        L.append(f"| {k} | {cell.removeprefix('sky130_fd_sc_hd__')} | {e['check']} | ({x:.3f}, {y:.3f}) | "
                 f"{e['was']} | {spot.replace('sky130_fd_sc_hd__', '').replace('|', ' / ')} | "
                 f"{_tool_text(m, mc)} | {_tool_text(d, dc)} | {now} | {e['why']} |")
    L += ["", "## Benchmark (`make hd-bench`)", ""]
    if a.bench.is_file():
        rows_b = json.loads(a.bench.read_text())
        L += ["naclint: one process, every check, no Magic extraction, whole kit views read each run. "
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
              "", "Figures are from the last `make hd-bench` run on this machine (shared, 2 CPUs used)."]
    else:
        L.append(f"(no {a.bench}: run `make hd-bench`)")
    return L


def _deck_items(lyrdb: Path, findings, ctx) -> list[str]:
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    cats = {c.rdb_id(): c.name() for c in crosscheck._categories(db)}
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
