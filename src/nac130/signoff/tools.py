"""Shared helpers: subprocess execution with a log file, the kit's folder, CPUs."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# the kit nac130 is drawn for and naclint's defaults are written for; $PDK
# names the kit under $PDK_ROOT and defaults to this only when unset
DEFAULT_PDK = "sky130A"


class ToolError(RuntimeError):
    """Raised for configuration problems (e.g. PDK_ROOT unset)."""


@dataclass
class ToolRun:
    """Outcome of one subprocess run.

    ``returncode`` is None when the tool could not be started; ``problem``
    then holds a human-readable reason.
    """

    returncode: int | None
    text: str
    seconds: float
    log: Path
    problem: str = ""

    def __iter__(self):
        """Allow ``rc, text, seconds = run_tool(...)`` unpacking."""
        return iter((self.returncode, self.text, self.seconds))


def tcl_word(path: Path) -> str:
    """A path as one Tcl word for Magic and netgen scripts (braced; a path holding
    a brace cannot be braced safely and is refused)."""
    text = str(path)
    if "{" in text or "}" in text:
        raise ToolError(f"path contains braces, cannot quote for Tcl: {text}")
    return "{" + text + "}"


def cpus() -> int:
    """CPUs this process may run on (its affinity mask, e.g. under taskset)."""
    return len(os.sched_getaffinity(0))


def pdk_root() -> Path:
    """Return ``$PDK_ROOT`` as a Path; raise ToolError if unset."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise ToolError("PDK_ROOT is not set in the environment")
    return Path(value)


def kit_dir() -> Path:
    """The kit's folder, ``$PDK_ROOT/$PDK`` (``PDK`` defaults to sky130A when
    unset): the one place every kit path starts from.

    ToolError, one line naming the kit and the folder, when PDK_ROOT is unset,
    PDK is empty, the folder does not exist, or the kit is not sky130A (the
    library is drawn for sky130A only).
    """
    root = pdk_root()
    name = os.environ.get("PDK", DEFAULT_PDK)
    where = f"(PDK_ROOT={os.environ['PDK_ROOT']}, PDK={name})"
    if not name.strip() or "/" in name or name in (".", ".."):
        raise ToolError(f"kit {name!r} is not a kit name: PDK must name one folder under PDK_ROOT {where}")
    path = root / name
    if not path.is_dir():
        raise ToolError(f"kit {name!r} not found: {path} does not exist {where}")
    if name != DEFAULT_PDK:
        raise ToolError(f"kit {name!r} ({path}) is not {DEFAULT_PDK}: nac130 is drawn for {DEFAULT_PDK} "
                        f"and naclint's defaults are for {DEFAULT_PDK} {where}")
    return path


def pdk_file(*parts: str) -> Path:
    """Path below the kit's folder (`kit_dir`); raise ToolError if absent."""
    path = kit_dir().joinpath(*parts)
    if not path.exists():
        raise ToolError(f"PDK file not found: {path}")
    return path


def exit_unless_kit(prog: str = "") -> Path:
    """`kit_dir()`, or stop the program now: the one-line error on stderr, exit 2."""
    try:
        return kit_dir()
    except ToolError as e:
        print(f"{prog + ': ' if prog else ''}error: {e}", file=sys.stderr)
        raise SystemExit(2) from None


def run_tool(
    cmd: list[str],
    log: Path,
    *,
    cwd: Path | None = None,
    stdin_text: str | None = None,
) -> ToolRun:
    """Run ``cmd``, write combined stdout+stderr to ``log`` and return it.

    Never raises for a missing tool or a crash: those come back as
    ``returncode=None`` (or the crash's return code) with ``problem`` set.
    No time limit: the tools' own scripts bound their work (ngspice by its
    step counts); ``seconds`` is measured for reports only.
    """
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    if shutil.which(cmd[0]) is None:
        msg = f"tool not found on PATH: {cmd[0]}"
        log.write_text(msg + "\n")
        return ToolRun(None, msg, 0.0, log, msg)
    try:
        proc = subprocess.run(
            cmd,
            cwd=cwd,
            input=stdin_text if stdin_text is not None else "",
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
    except OSError as exc:
        msg = f"could not start {cmd[0]}: {exc}"
        log.write_text(msg + "\n")
        return ToolRun(None, msg, time.monotonic() - start, log, msg)
    seconds = time.monotonic() - start
    log.write_text(proc.stdout)
    problem = ""
    if proc.returncode < 0:
        problem = f"{cmd[0]} killed by signal {-proc.returncode}"
    return ToolRun(proc.returncode, proc.stdout, seconds, log, problem)
