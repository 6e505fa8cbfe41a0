"""Magic runners: full DRC and SPICE extraction of one GDS top cell."""

from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from nac130.signoff.tools import ToolError, pdk_file, run_tool, tcl_word

SENTINEL = "SIGNOFF_MAGIC_DONE"
_RULE_TAG = "SIGNOFF_RULE"
_NOCELL_TAG = "SIGNOFF_NOCELL"
_BBOX_TAG = "SIGNOFF_BBOX"


@dataclass
class DrcResult:
    """Result of a DRC run (Magic or the KLayout deck).

    ``errors`` is the total count; ``details`` maps rule text (Magic) or
    category name (KLayout) to its count; ``message`` explains a failure.
    """

    ok: bool
    errors: int
    details: dict[str, int] = field(default_factory=dict)
    log: Path | None = None
    seconds: float = 0.0
    message: str = ""


@dataclass
class ExtractResult:
    """Result of a Magic extraction to SPICE."""

    ok: bool
    spice: Path | None
    errors: int = 0
    details: list[str] = field(default_factory=list)
    log: Path | None = None
    seconds: float = 0.0
    message: str = ""


def _gds_problem(gds: Path, workdir: Path) -> str:
    """Why Magic cannot read `gds` into `workdir` ('' when it can); makes
    `workdir`.  ToolError for a relative path (Magic runs in `workdir`)."""
    for p in (gds, workdir):
        if not Path(p).is_absolute():
            raise ToolError(f"path must be absolute: {p}")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    return "" if Path(gds).is_file() else f"GDS not found: {gds}"


def _magic_prologue(gds: Path, top: str) -> str:
    """Tcl that reads the GDS, checks the top cell exists and loads it."""
    return f"""\
gds read {tcl_word(gds)}
if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} {{
    puts "{_NOCELL_TAG}"
    quit -noprompt
}}
load {{{top}}}
select top cell
puts "{_BBOX_TAG} [box values]"
"""


def _magic_cmd(script: Path) -> list[str]:
    rc = pdk_file("libs.tech", "magic", "sky130A.magicrc")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def _common_problem(text: str, top: str, gds: Path) -> str:
    """Return a failure reason shared by DRC and extraction, or ''."""
    if _NOCELL_TAG in text:
        return f"cell {top!r} not found in {gds}"
    if SENTINEL not in text:
        return "Magic did not reach the end of the script (no sentinel)"
    m = re.search(rf"^{_BBOX_TAG} (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text, re.M)
    if not m:
        return "Magic did not report the cell bounding box"
    x0, y0, x1, y1 = map(int, m.groups())
    if x1 <= x0 or y1 <= y0:
        return f"cell {top!r} is empty after GDS read"
    return ""


def drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    """Run Magic's full DRC (euclidean) on ``top`` in ``gds``.

    Errors are counted by summing the boxes per rule from
    ``drc listall why``.  ok only if Magic printed the end sentinel and
    the count is zero.
    """
    start = time.monotonic()
    workdir = Path(workdir)
    try:
        missing = _gds_problem(gds, workdir)
        if missing:
            return DrcResult(False, 0, message=missing)
        script = workdir / f"drc_{top}.tcl"
        script.write_text(
            _magic_prologue(gds, top)
            + f"""\
drc style drc(full)
drc euclidean on
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{
    puts "{_RULE_TAG}\\t[llength $boxes]\\t[string map {{"\\n" " "}} $why]"
}}
puts "{SENTINEL}"
quit -noprompt
"""
        )
        cmd = _magic_cmd(script)
    except ToolError as exc:
        return DrcResult(False, 0, message=str(exc), seconds=time.monotonic() - start)

    run = run_tool(cmd, workdir / f"drc_{top}.log", cwd=workdir)
    if run.problem:
        return DrcResult(False, 0, log=run.log, seconds=run.seconds, message=run.problem)
    details: dict[str, int] = {}
    for m in re.finditer(rf"^{_RULE_TAG}\t(\d+)\t(.*)$", run.text, re.M):
        details[m.group(2).strip()] = details.get(m.group(2).strip(), 0) + int(m.group(1))
    errors = sum(details.values())
    problem = _common_problem(run.text, top, gds)
    if problem:
        return DrcResult(False, errors, details, run.log, run.seconds, problem)
    msg = "clean" if errors == 0 else f"{errors} DRC error boxes in {len(details)} rules"
    return DrcResult(errors == 0, errors, details, run.log, run.seconds, msg)


def extract(
    gds: Path, top: str, workdir: Path, *, parasitic: bool
) -> ExtractResult:
    """Extract ``top`` to SPICE at ``workdir/<top>[_pex].spice``.

    LVS mode: ``extract do local; extract all; ext2spice lvs``.
    Parasitic mode: ``extract all; ext2spice cthresh 0`` (lumped C to
    substrate plus coupling C).  ok only if the netlist exists and holds
    ``.subckt <top>``.
    """
    start = time.monotonic()
    workdir = Path(workdir)
    try:
        missing = _gds_problem(gds, workdir)
        if missing:
            return ExtractResult(False, None, 1, message=missing)
        tag = "pex" if parasitic else "lvs"
        spice = workdir / f"{top}_{tag}.spice"
        if spice.exists():
            spice.unlink()
        if parasitic:
            body = "extract all\next2spice subcircuit top on\next2spice cthresh 0\n"
        else:
            # ports shorted in layout stay ports, joined by a 0-ohm R that the
            # schematic must state too (a bias driver's IREF is its RFN)
            body = "extract do local\nextract all\next2spice lvs\next2spice short resistor\n"
        script = workdir / f"extract_{top}_{tag}.tcl"
        script.write_text(
            _magic_prologue(gds, top)
            + body
            + f"ext2spice -o {tcl_word(spice)}\nputs \"{SENTINEL}\"\nquit -noprompt\n"
        )
        cmd = _magic_cmd(script)
    except ToolError as exc:
        return ExtractResult(False, None, 1, message=str(exc), seconds=time.monotonic() - start)

    run = run_tool(cmd, workdir / f"extract_{top}_{tag}.log", cwd=workdir)
    if run.problem:
        return ExtractResult(False, None, 1, log=run.log, seconds=run.seconds, message=run.problem)
    # Magic reports extraction problems as "... error(s)" / feedback lines.
    details = [ln.strip() for ln in run.text.splitlines()
               if re.search(r"\berror\b|\bfailed\b", ln, re.I)
               and not re.search(r"\b0 errors?\b", ln, re.I)]
    problem = _common_problem(run.text, top, gds)
    if problem:
        return ExtractResult(False, None, 1, details, run.log, run.seconds, problem)
    if not spice.is_file():
        return ExtractResult(False, None, 1, details, run.log, run.seconds,
                             f"netlist not written: {spice}")
    if parasitic:
        # Magic tags capacitors of nodes with no DC path to a port
        # "**FLOATING"; ngspice reads that as a parameter, so drop the tag.
        spice.write_text(re.sub(r"[ \t]+\*\*FLOATING", "", spice.read_text()))
    try:
        subckt_ports(spice, top)
    except (ValueError, OSError) as exc:
        return ExtractResult(False, spice, 1, details, run.log, run.seconds, str(exc))
    ok = not details
    msg = "extracted" if ok else f"Magic reported {len(details)} problem line(s)"
    return ExtractResult(ok, spice, len(details), details, run.log, run.seconds, msg)


def _logical_lines(text: str) -> list[str]:
    """Join SPICE '+' continuation lines onto their predecessor."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """Return the port names of ``.subckt <cell>`` in ``spice`` (in order).

    Parameters (``name=value``) after the ports are dropped.  Raises
    ValueError if the subcircuit is absent.  Matching of the cell name is
    case-insensitive, like SPICE.
    """
    for line in _logical_lines(Path(spice).read_text(errors="replace")):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"no .subckt {cell} in {spice}")
