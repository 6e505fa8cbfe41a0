"""ngspice batch runner with measurement parsing and strict failure checks."""

from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from nac130.signoff.tools import ToolError, kit_dir, pdk_file, run_tool

CORNERS = ("tt", "ss", "ff", "sf", "fs")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# `.measure` output ("tpd = 1.2e-10 targ= ... trig= ...") and `print x`.
_MEAS_RE = re.compile(
    rf"^\s*([A-Za-z_][\w.\[\]#]*)\s*=\s*({_NUM})(?=\s*$|\s+\w+\s*=)"
)
# Our echo convention: "MEAS name value".
_ECHO_RE = re.compile(rf"^\s*MEAS\s+(\S+)\s+({_NUM})\s*$")
# an aborted transient ("Timestep too small", "simulation(s) aborted") still
# prints its measures (as 0 over a truncated window) and exits 0
_ERROR_RE = re.compile(r"\berror\b(?!\s*=)|failed!|\bfatal\b|timestep too small|"
                       r"simulation\(s\) aborted", re.I)
_DONE_RE = re.compile(r"^ngspice-\S+ done\s*$|Total elapsed time", re.M)


@dataclass
class SimResult:
    """Result of one ngspice batch run.

    ``measures`` maps lower-case measurement names to values; ``errors``
    counts problem lines / missing measurements listed in ``details``.
    """

    ok: bool
    errors: int
    measures: dict[str, float] = field(default_factory=dict)
    details: list[str] = field(default_factory=list)
    log: Path | None = None
    deck: Path | None = None
    seconds: float = 0.0
    message: str = ""


def model_lib_line(corner: str = "tt") -> str:
    """The ``.lib`` line for the SKY130 combined models at ``corner``.

    The kit's folder comes from `kit_dir` ($PDK_ROOT/$PDK); raises ToolError
    if that is unset or not the kit.
    """
    if corner.lower() not in CORNERS:
        raise ToolError(f"unknown corner {corner!r}; expected one of {CORNERS}")
    lib = kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    return f".lib {lib} {corner.lower()}"


def parse_measures(text: str) -> dict[str, float]:
    """Extract ``name = value`` and ``MEAS name value`` lines (last wins)."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _ECHO_RE.match(line) or _MEAS_RE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def find_problems(text: str) -> list[str]:
    """Lines reporting errors: 'failed!', 'Error', 'error:' (not 'errors=0')."""
    return [ln.strip() for ln in text.splitlines()
            if _ERROR_RE.search(ln) and not _ECHO_RE.match(ln)]


def run(
    deck_text: str,
    workdir: Path,
    name: str,
    expect: list[str] | None = None,
) -> SimResult:
    """Write ``deck_text`` to ``workdir/<name>.spice`` and run ``ngspice -b``.

    The kit's spinit is copied to ``workdir/.spiceinit``.  ok only if
    ngspice finished (its "done"/"Total elapsed time" line), exited 0,
    printed no error or ``failed!`` line and every name in ``expect`` was
    measured.  No time limit: a deck is bounded by its own step counts.
    ``workdir`` belongs to this one run while it lasts: two concurrent runs
    must not share it (each writes its own ``.spiceinit`` there).
    """
    start = time.monotonic()
    workdir = Path(workdir)
    try:
        if not workdir.is_absolute():
            raise ToolError(f"path must be absolute: {workdir}")
        workdir.mkdir(parents=True, exist_ok=True)
        # the kit's spinit, plus one simulator thread: runs are parallel
        # processes, and two 2-thread runs on 2 CPUs took >10 min instead of
        # 24 s (measured), the threads spinning against each other
        init = pdk_file("libs.tech", "combined", "spinit").read_text()
        (workdir / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    except (ToolError, OSError) as exc:
        return SimResult(False, 1, details=[str(exc)], seconds=time.monotonic() - start,
                         message=str(exc))
    deck = workdir / f"{name}.spice"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    r = run_tool(["ngspice", "-b", deck.name], workdir / f"{name}.log",
                 cwd=workdir)
    if r.problem:
        return SimResult(False, 1, details=[r.problem], log=r.log, deck=deck,
                         seconds=r.seconds, message=r.problem)
    measures = parse_measures(r.text)
    details = find_problems(r.text)
    for want in expect or []:
        if want.lower() not in measures:
            details.append(f"missing measurement: {want}")
    if not _DONE_RE.search(r.text):
        details.append("ngspice did not finish (no completion line)")
    if r.returncode != 0:
        details.append(f"ngspice exited with {r.returncode}")
    ok = not details
    msg = "ok" if ok else details[0]
    return SimResult(ok, len(details), measures, details, r.log, deck, r.seconds, msg)
