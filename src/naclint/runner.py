"""Run checks on a loaded library; collect findings and per-cell time."""
from __future__ import annotations

import time
from pathlib import Path

from .checks import ALL
from .checks.base import Context
from .model import Finding, Library
from .rules import Rules


def run(lib: Library, rules: Rules, checks: list[str] | None = None, workdir: Path | None = None,
        options: dict | None = None) -> tuple[list[Finding], Context, dict[str, float]]:
    """Run `checks` (default: all). Returns (findings, context, seconds per check)."""
    ctx = Context(lib, rules, Path(workdir or "build/naclint"), options or {})
    per_check: dict[str, float] = {}
    findings: list[Finding] = []
    for cid in checks or list(ALL):
        t = time.perf_counter()
        ctx.check = cid
        findings += ALL[cid].run(ctx)
        per_check[cid] = time.perf_counter() - t
    findings.sort(key=lambda f: (f.cell, f.check, f.layer, f.x, f.y, f.message))
    return findings, ctx, per_check
