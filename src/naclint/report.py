"""Findings out: text, JSON, KLayout marker database (.lyrdb), per-cell time; what
did not apply (with the reason) and checks that failed on a cell."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from .errors import CheckFailure
from .model import DBU, Finding, Library

BRIEF = ("check.lyrdb",)


def text(findings: list[Finding]) -> str:
    return "\n".join(f.text() for f in findings)


def to_json(findings: list[Finding], notes: list[str], not_applicable: dict[str, dict[str, str]] | None = None,
            missing: dict[str, list[str]] | None = None, errors: list[CheckFailure] | None = None) -> str:
    """Findings, plus what was not checked: `not_applicable` check -> {cell: reason},
    `missing` cell -> views that lack it, `errors` checks that raised on a cell."""
    return json.dumps({"findings": [f.as_dict() for f in findings], "notes": notes,
                       "count": len(findings), "not_applicable": not_applicable or {},
                       "missing": missing or {}, "errors": [e.as_dict() for e in errors or ()]},
                      indent=2)


def unchecked(not_applicable: dict[str, dict[str, str]], missing: dict[str, list[str]]) -> list[str]:
    """One line per (check, reason) with its cell count, and one per cell missing a view."""
    out = []
    for check, cells in sorted(not_applicable.items()):
        by_reason: dict[str, list[str]] = {}
        for c, r in cells.items():
            by_reason.setdefault(r, []).append(c)
        for r, cs in sorted(by_reason.items()):
            few = ", ".join(sorted(cs)[:3]) + (", ..." if len(cs) > 3 else "")
            out.append(f"check {check} not applicable to {len(cs)} cell(s) ({few}): {r}")
    for c, vs in sorted(missing.items()):
        out.append(f"cell {c} is not in the {', '.join(vs)} view(s): checks needing them do not apply to it")
    return out


def lyrdb(findings: list[Finding], path: Path, lib: Library | None = None) -> None:
    """Write a KLayout marker DB: one category per check, one item per finding,
    filed under its own cell with its marker shapes (polygons, edges) in that
    cell's coordinates.  `original-file` is the layout the findings are about
    (the GDS, else the LEF); the top cell is that layout's only top cell, or, in
    a library of many top cells, the first cell with a finding.  A cell-level
    finding (no place in the layout) is tagged `cell-level` and marked by the
    cell's boundary when it has one."""
    db = rdb.ReportDatabase("naclint")
    db.generator = "naclint check"
    layout_file, tops = _layout_of(lib)
    db.original_file = str(Path(layout_file).resolve()) if layout_file else ""
    db.top_cell_name = tops[0] if len(tops) == 1 else (findings[0].cell if findings else (tops or [""])[0])
    cell_level = db.tag_id("cell-level")
    db.set_tag_description(cell_level, "no place in the layout to point at; marked by the cell boundary")
    cats: dict[str, rdb.RdbCategory] = {}
    cells: dict[str, rdb.RdbCell] = {}
    for f in findings:
        cat = cats.get(f.check) or db.create_category(f.check)
        cats[f.check] = cat
        cell = cells.get(f.cell) or db.create_cell(f.cell)
        cells[f.cell] = cell
        item = db.create_item(cell.rdb_id(), cat.rdb_id())
        for shape in f.marker:
            item.add_value(shape)
        if f.cell_level:
            item.add_tag(cell_level)
            box = _boundary(lib, f.cell)
            if box is not None:
                item.add_value(box)
        item.add_value(f"{f.layer}: {f.message} (rule {f.rule}, from {f.source})")
    db.save(str(path))


def _layout_of(lib: Library | None) -> tuple[Path | None, list[str]]:
    """(the layout file the findings are about, the top cells of it that were read)."""
    if lib is None:
        return None, []
    for view in ("gds", "lef"):
        files = lib.files.get(view)
        if files:
            return files[0], sorted(n for n, c in lib.views[view].items() if c.top or view == "lef")
    return None, []


def _boundary(lib: Library | None, cell: str) -> kdb.DBox | None:
    for view in ("gds", "lef"):
        c = (lib.views.get(view, {}) if lib else {}).get(cell)
        if c is not None and c.boundary is not None:
            return kdb.CplxTrans(DBU) * c.boundary
        if c is not None and c.size is not None:
            return kdb.DBox(0, 0, *c.size)
    return None


def stats(seconds: dict[str, float], per_check: dict[str, float]) -> str:
    lines = ["time per cell (s):"]
    lines += [f"  {c:32s} {s:8.3f}" for c, s in sorted(seconds.items(), key=lambda kv: -kv[1])]
    lines.append("time per check (s):")
    lines += [f"  {c:32s} {s:8.3f}" for c, s in per_check.items()]
    return "\n".join(lines)
