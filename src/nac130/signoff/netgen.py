"""netgen LVS runner using the SKY130 kit setup."""

from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from nac130.signoff.tools import ToolError, pdk_file, run_tool, tcl_word

MATCH = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."
PIN_FAIL = "failed pin matching"


@dataclass
class LvsResult:
    """Result of one netgen comparison.

    ``errors`` counts failure reasons found; ``details`` lists them (and
    the ``Final result`` lines); ``report`` is netgen's report file.
    """

    ok: bool
    errors: int
    details: list[str] = field(default_factory=list)
    log: Path | None = None
    report: Path | None = None
    seconds: float = 0.0
    message: str = ""


def judge_report(text: str) -> tuple[bool, list[str]]:
    """Decide pass/fail from a netgen report text; return (ok, reasons)."""
    reasons: list[str] = []
    finals = [ln.strip() for ln in text.splitlines() if ln.strip().startswith("Final result:")]
    if not finals:
        reasons.append("no 'Final result' line in the report")
    for line in finals:
        if line != MATCH:
            reasons.append(line)
    if PROPERTY_ERRORS in text:
        reasons.append(PROPERTY_ERRORS)
    elif re.search(r"match uniquely with property errors|had property errors", text):
        reasons.append("Netlists match uniquely with property errors.")
    if PIN_FAIL in text and not any(PIN_FAIL in r for r in reasons):
        reasons.append("Top level cell failed pin matching.")
    return (not reasons), reasons


def lvs(
    layout_spice: Path,
    layout_cell: str,
    schematic_spice: Path,
    schematic_cell: str,
    workdir: Path,
) -> LvsResult:
    """Compare ``layout_cell`` against ``schematic_cell`` with netgen.

    ok only if every ``Final result:`` line reads ``Circuits match
    uniquely.``, there are no property errors and no pin-matching failure.
    """
    start = time.monotonic()
    workdir = Path(workdir)
    try:
        for p in (layout_spice, schematic_spice, workdir):
            if not Path(p).is_absolute():
                raise ToolError(f"path must be absolute: {p}")
        for p in (layout_spice, schematic_spice):
            if not Path(p).is_file():
                raise ToolError(f"netlist not found: {p}")
        setup = pdk_file("libs.tech", "netgen", "sky130A_setup.tcl")
        left = f"{tcl_word(layout_spice)} {layout_cell}"
        right = f"{tcl_word(schematic_spice)} {schematic_cell}"
    except ToolError as exc:
        return LvsResult(False, 1, [str(exc)], seconds=time.monotonic() - start,
                         message=str(exc))
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"lvs_{layout_cell}.out"
    if report.exists():
        report.unlink()
    cmd = ["netgen", "-batch", "lvs", left, right, str(setup), str(report)]
    (workdir / f"lvs_{layout_cell}.cmd").write_text(" ".join(repr(c) for c in cmd) + "\n")
    run = run_tool(cmd, workdir / f"lvs_{layout_cell}.log", cwd=workdir)
    if run.problem:
        return LvsResult(False, 1, [run.problem], run.log, None, run.seconds, run.problem)
    if not report.is_file():
        hint = [ln.strip() for ln in run.text.splitlines()
                if re.search(r"cannot|error|not found|no such", ln, re.I)]
        msg = "netgen wrote no report" + (f": {hint[-1]}" if hint else "")
        return LvsResult(False, 1, hint or [msg], run.log, None, run.seconds, msg)
    text = report.read_text(errors="replace")
    ok, reasons = judge_report(text)
    msg = "Circuits match uniquely" if ok else "; ".join(reasons)
    return LvsResult(ok, len(reasons), reasons, run.log, report, run.seconds, msg)
