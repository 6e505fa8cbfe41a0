"""Run the SKY130 KLayout DRC deck (sky130A_mr.drc) and read its report."""

from __future__ import annotations

import re
import shutil
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from nac130.signoff.magic import DrcResult
from nac130.signoff.tools import ToolError, pdk_file, run_tool

DECK = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")


def read_lyrdb(report: Path) -> tuple[dict[str, int], str]:
    """Count items per category in a KLayout report database.

    Returns ``(counts, top_cell)``.  Raises ValueError if unreadable.
    """
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as exc:
        raise ValueError(f"cannot read report {report}: {exc}") from exc
    if root.tag != "report-database":
        raise ValueError(f"{report} is not a KLayout report database")
    counts: dict[str, int] = {}
    items = root.find("items")
    for item in items.findall("item") if items is not None else []:
        cat = (item.findtext("category") or "?").strip().strip("'")
        mult = item.findtext("multiplicity")
        n = int(mult) if mult and mult.strip().isdigit() else 1
        counts[cat] = counts.get(cat, 0) + n
    return counts, (root.findtext("top-cell") or "").strip()


def _klayout_binary() -> str | None:
    """The KLayout executable to use (the one on PATH)."""
    return shutil.which("klayout")


def run_deck(
    gds: Path, top: str, workdir: Path, threads: int = 1
) -> DrcResult:
    """Run sky130A_mr.drc with FEOL, BEOL and off-grid checks on ``top``.

    The report goes to ``workdir/<top>.lyrdb`` (absolute path; the deck
    resolves relative ones against the GDS folder).  ok only if the report
    was freshly written for ``top``, the log shows no ``ERROR:`` and it
    holds zero items.
    """
    start = time.monotonic()
    workdir = Path(workdir)
    try:
        for p in (gds, workdir):
            if not Path(p).is_absolute():
                raise ToolError(f"path must be absolute: {p}")
        if not Path(gds).is_file():
            raise ToolError(f"GDS not found: {gds}")
        deck = pdk_file(*DECK)
    except ToolError as exc:
        return DrcResult(False, 0, message=str(exc), seconds=time.monotonic() - start)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    exe = _klayout_binary() or "klayout"
    cmd = [exe, "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={int(threads)}"]
    (workdir / f"klayout_{top}.cmd").write_text(" ".join(cmd) + "\n")
    run = run_tool(cmd, workdir / f"klayout_{top}.log", cwd=workdir)
    if run.problem:
        return DrcResult(False, 0, log=run.log, seconds=run.seconds, message=run.problem)
    errs = [ln.strip() for ln in run.text.splitlines() if re.match(r"\s*ERROR\b", ln)]
    if not report.is_file():
        why = errs[0] if errs else "no report written"
        return DrcResult(False, 0, log=run.log, seconds=run.seconds,
                         message=f"KLayout deck produced no report: {why}")
    try:
        counts, report_top = read_lyrdb(report)
    except ValueError as exc:
        return DrcResult(False, 0, log=run.log, seconds=run.seconds, message=str(exc))
    errors = sum(counts.values())
    if errs:
        return DrcResult(False, errors, counts, run.log, run.seconds,
                         f"KLayout reported: {errs[0]}")
    if report_top != top:
        return DrcResult(False, errors, counts, run.log, run.seconds,
                         f"report is for cell {report_top!r}, expected {top!r}")
    if run.returncode != 0:
        return DrcResult(False, errors, counts, run.log, run.seconds,
                         f"klayout exited with {run.returncode}")
    msg = "clean" if errors == 0 else f"{errors} items in {len(counts)} categories"
    return DrcResult(errors == 0, errors, counts, run.log, run.seconds, msg)
