"""Findings out: text, JSON, KLayout marker database (.lyrdb), per-cell time; what
did not apply (with the reason) and checks that failed on a cell."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from .errors import CheckFailure
from .model import Finding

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


def lyrdb(findings: list[Finding], path: Path, top: str = "library") -> None:
    """Write a KLayout marker DB: one category per check, one item per finding (point marker)."""
    db = rdb.ReportDatabase("naclint")
    db.top_cell_name = top
    cats: dict[str, rdb.RdbCategory] = {}
    cells: dict[str, rdb.RdbCell] = {}
    for f in findings:
        cat = cats.get(f.check) or db.create_category(f.check)
        cats[f.check] = cat
        cell = cells.get(f.cell) or db.create_cell(f.cell)
        cells[f.cell] = cell
        item = db.create_item(cell.rdb_id(), cat.rdb_id())
        item.add_value(kdb.DBox(f.x - 0.01, f.y - 0.01, f.x + 0.01, f.y + 0.01))
        item.add_value(f"{f.layer}: {f.message} (rule {f.rule}, from {f.source})")
    db.save(str(path))


def stats(seconds: dict[str, float], per_check: dict[str, float]) -> str:
    lines = ["time per cell (s):"]
    lines += [f"  {c:32s} {s:8.3f}" for c, s in sorted(seconds.items(), key=lambda kv: -kv[1])]
    lines.append("time per check (s):")
    lines += [f"  {c:32s} {s:8.3f}" for c, s in per_check.items()]
    return "\n".join(lines)
