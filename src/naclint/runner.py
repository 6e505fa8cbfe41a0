"""Run checks on a loaded library; collect findings and per-cell time."""
from __future__ import annotations

import time
from pathlib import Path
from typing import NamedTuple

from .checks import ALL
from .checks.base import Context
from .errors import CheckError, InputError
from .model import Finding, Library
from .rules import Rules

LIBRARY = "the library"   # the "cell" of an error raised outside any one cell's work


class Stage(NamedTuple):
    """One finished check: the cells it ran on to completion (of all cells; the
    cells it does not apply to), its findings, its errors and its seconds."""

    check: str
    ran: int
    cells: int
    not_applicable: int
    findings: int
    errors: int
    seconds: float

    def text(self) -> str:
        na = f" ({self.not_applicable} not applicable)" if self.not_applicable else ""
        return (f"{self.check}: {self.ran} of {self.cells} cell(s){na}, {self.findings} finding(s), "
                f"{self.errors} error(s), {self.seconds:.1f} s")


def run(lib: Library, rules: Rules, checks: list[str] | None = None, workdir: Path | None = None,
        options: dict | None = None, progress=None) -> tuple[list[Finding], Context, dict[str, float]]:
    """Run `checks` (default: all). Returns (findings, context, seconds per check).

    Every check runs on every cell even when one raises on a cell; then, if any
    did, raises CheckError carrying the errors, the findings, the context and
    the seconds per check.  InputError (bad input) stops the run at once.
    `progress`, when given, is called as each check finishes with a `Stage`."""
    ctx = Context(lib, rules, Path(workdir or "build/naclint"), options or {})
    per_check: dict[str, float] = {}
    findings: list[Finding] = []
    for cid in checks or list(ALL):
        t = time.perf_counter()
        ctx.check = cid
        errors = len(ctx.errors)
        found = _run_check(ctx, cid)
        findings += found
        per_check[cid] = time.perf_counter() - t
        if progress is not None:
            progress(Stage(cid, len(ctx.ran[cid]), len(lib.cell_names), len(ctx.not_applicable.get(cid, {})),
                           len(found), len(ctx.errors) - errors, per_check[cid]))
    ctx.check = ""
    findings.sort(key=lambda f: f.sort_key())
    if ctx.errors:
        raise CheckError(ctx.errors, findings, ctx, per_check)
    return findings, ctx, per_check


def _run_check(ctx: Context, cid: str) -> list[Finding]:
    """One check's findings.  A check that raises outside any one cell's work
    (library-wide comparisons) completed on no cell: an error on the library."""
    try:
        return ALL[cid].run(ctx)
    except InputError:
        raise
    except Exception as err:  # noqa: BLE001 - reported as an error, never swallowed
        ctx.fail(cid, LIBRARY, err)
        for key in list(ctx.ran):
            if key == cid or key.startswith(cid + "."):
                ctx.ran[key].clear()
        return []
