"""The one list of what is not built or not met yet: tech/unmet.toml.

Each row names a brief row (tech/brief.toml) or a figure (nac130.signoff.figures)
and says what is missing, the limit, the measured value and the command that
measures it.  A row may carry

- ``needs``: rows it waits for (a figure "at every corner" waits for the
  corners not built yet);
- ``points``: the measured points past the limit, by name, with their values,
  and ``test``, the test that measures them.  That test compares what it
  measured with the points (`check_figure`): a point past its limit and not
  listed fails it, and so does a listed point that is met now.

    python -m nac130.signoff.unmet            # print every row (make unmet; CI ends with it)

Standard library only, so CI can print the list whatever else failed.
"""
from __future__ import annotations

import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .figures import FIGURES

REPO = Path(__file__).resolve().parents[3]
UNMET = REPO / "tech" / "unmet.toml"
BRIEF = REPO / "tech" / "brief.toml"
RECORDS = REPO / "build" / "unmet"        # what the figure tests measured in this run
REL_TOL = 0.01                            # a listed value vs the value measured now
REQUIRED = ("id", "missing", "limit", "measured", "command")
OPTIONAL = ("needs", "points", "test")


class UnmetError(ValueError):
    """A malformed list or brief: one line naming the file and the row."""


@dataclass
class Row:
    id: str
    missing: str
    limit: str
    measured: str
    command: str
    needs: list[str] = field(default_factory=list)
    points: dict[str, float] = field(default_factory=dict)
    test: str = ""


def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as e:
        raise UnmetError(f"{path}: cannot read ({e.strerror})") from None
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"{path}: malformed TOML: {e}") from None


def brief_rows(path: Path = BRIEF) -> dict[str, dict]:
    """The brief's rows by id ({"kind", "what"})."""
    out = {}
    for k, r in enumerate(_toml(path).get("row", []), 1):
        if not isinstance(r, dict) or not r.get("id") or not r.get("kind"):
            raise UnmetError(f"{path}: row {k} has no id or kind")
        if r["id"] in out:
            raise UnmetError(f"{path}: row {k}: id {r['id']} given twice")
        out[r["id"]] = r
    return out


def load(path: Path = UNMET, brief: Path = BRIEF) -> list[Row]:
    """The rows of the list, each checked for its keys and a known id."""
    known = set(brief_rows(brief)) | set(FIGURES)
    rows, seen = [], set()
    for k, r in enumerate(_toml(path).get("row", []), 1):
        where = f"{path}: row {k}" + (f" ({r['id']})" if isinstance(r, dict) and "id" in r else "")
        if not isinstance(r, dict):
            raise UnmetError(f"{where}: not a table")
        lack = [key for key in REQUIRED if not str(r.get(key, "")).strip()]
        if lack:
            raise UnmetError(f"{where}: no {', '.join(lack)}")
        extra = set(r) - set(REQUIRED) - set(OPTIONAL)
        if extra:
            raise UnmetError(f"{where}: unknown key(s) {', '.join(sorted(extra))}")
        if r["id"] not in known:
            raise UnmetError(f"{where}: {r['id']} is neither a row of {brief.name} nor a figure of "
                             f"nac130.signoff.figures")
        if r["id"] in seen:
            raise UnmetError(f"{where}: {r['id']} listed twice")
        seen.add(r["id"])
        for n in r.get("needs", []):
            if n not in known:
                raise UnmetError(f"{where}: needs {n}, which is no row of {brief.name} nor a figure")
        pts = r.get("points", {})
        if not all(isinstance(v, (int, float)) for v in pts.values()):
            raise UnmetError(f"{where}: every point needs a number (its measured value)")
        if pts and not r.get("test"):
            raise UnmetError(f"{where}: points without the test that measures them")
        rows.append(Row(**{key: r[key] for key in (*REQUIRED, *OPTIONAL) if key in r}))
    return rows


def row(figure: str, rows: list[Row] | None = None) -> Row | None:
    return next((r for r in (load() if rows is None else rows) if r.id == figure), None)


def check_figure(figure: str, measured: dict[str, float], rows: list[Row] | None = None,
                 record: Path | None = RECORDS) -> list[str]:
    """Compare the points of `figure` measured past their limit now with its
    row: an unlisted point fails, a listed point that is met now fails ("met
    now: remove the row"), a listed value more than REL_TOL off fails (the row
    must say what the tests measure).  Returns the problems (none: as listed)
    and records the verdict for `make unmet` under `record`."""
    if figure not in FIGURES:
        raise UnmetError(f"unknown figure id {figure!r}")
    r = row(figure, rows)
    listed = r.points if r else {}
    problems = []
    for p, v in sorted(measured.items()):
        if p not in listed:
            problems.append(f"{figure}: {p} = {v:.4g} misses its limit and is not in {UNMET.name}: "
                            f"meet it or list it")
        elif not math.isclose(v, listed[p], rel_tol=REL_TOL):
            problems.append(f"{figure}: {p} measured {v:.4g}, listed {listed[p]}: update the row")
    for p in sorted(set(listed) - set(measured)):
        problems.append(f"{figure}: {p} met now: remove the row (or that point of it) from {UNMET.name}")
    if record is not None:
        record.mkdir(parents=True, exist_ok=True)
        (record / f"{figure}.json").write_text(json.dumps(
            {"figure": figure, "measured": measured, "problems": problems}, indent=1, sort_keys=True))
    return problems


def _this_run(r: Row, records: Path) -> str:
    f = records / f"{r.id}.json"
    if not f.is_file():
        return "not measured in this run" if r.points else ""
    rec = json.loads(f.read_text())
    if rec["problems"]:
        return f"differs from the row: {'; '.join(rec['problems'])}"
    n = len(rec["measured"])
    if n:
        return f"{n} point(s) past the limit, as listed"
    return "every point measured met its limit" + ("; the row waits for its needs" if r.needs else "")


def text(rows: list[Row], brief: dict[str, dict], records: Path = RECORDS) -> str:
    """The list as CI prints it."""
    if not rows:
        return "unmet: none"
    out = [f"unmet: {len(rows)} row(s) of {UNMET.relative_to(REPO)} not built or not met "
           f"(no release while any stands)"]
    for r in rows:
        what = brief.get(r.id, {}).get("what") or FIGURES.get(r.id, "")
        out.append(f"- {r.id}: {what}")
        out.append(f"    missing:  {r.missing}")
        out.append(f"    limit:    {r.limit}")
        out.append(f"    measured: {r.measured}")
        for p, v in r.points.items():
            out.append(f"      {p}: {v}")
        if r.needs:
            out.append(f"    needs:    {', '.join(r.needs)}")
        out.append(f"    command:  {r.command}" + (f"  (test: {r.test})" if r.test else ""))
        run = _this_run(r, records)
        if run:
            out.append(f"    this run: {run}")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    try:
        rows, brief = load(), brief_rows()
    except UnmetError as e:
        print(f"unmet: error: {e}", file=sys.stderr)
        return 2
    print(text(rows, brief))
    return 0


if __name__ == "__main__":
    sys.exit(main())
