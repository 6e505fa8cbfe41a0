"""Shared helpers: subprocess execution with a log file, PDK lookup."""

from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

PDK_NAME = "sky130A"


class ToolError(RuntimeError):
    """Raised for configuration problems (e.g. PDK_ROOT unset)."""


@dataclass
class ToolRun:
    """Outcome of one subprocess run.

    ``returncode`` is None when the tool could not be started or timed out;
    ``problem`` then holds a human-readable reason.
    """

    returncode: int | None
    text: str
    seconds: float
    log: Path
    problem: str = ""

    def __iter__(self):
        """Allow ``rc, text, seconds = run_tool(...)`` unpacking."""
        return iter((self.returncode, self.text, self.seconds))


def pdk_root() -> Path:
    """Return ``$PDK_ROOT`` as a Path; raise ToolError if unset or missing."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise ToolError("PDK_ROOT is not set in the environment")
    root = Path(value)
    if not (root / PDK_NAME).is_dir():
        raise ToolError(f"PDK_ROOT={value} has no {PDK_NAME} directory")
    return root


def pdk_file(*parts: str) -> Path:
    """Path below ``$PDK_ROOT/sky130A``; raise ToolError if absent."""
    path = pdk_root().joinpath(PDK_NAME, *parts)
    if not path.exists():
        raise ToolError(f"PDK file not found: {path}")
    return path


def run_tool(
    cmd: list[str],
    log: Path,
    *,
    cwd: Path | None = None,
    timeout: float = 600.0,
    stdin_text: str | None = None,
) -> ToolRun:
    """Run ``cmd``, write combined stdout+stderr to ``log`` and return it.

    Never raises for a missing tool, timeout or crash: those come back as
    ``returncode=None`` (or the crash's return code) with ``problem`` set.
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
            timeout=timeout,
            text=True,
            errors="replace",
        )
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout or ""
        if isinstance(out, bytes):
            out = out.decode(errors="replace")
        msg = f"{cmd[0]} timed out after {timeout:.0f} s"
        log.write_text(out + "\n" + msg + "\n")
        return ToolRun(None, out, time.monotonic() - start, log, msg)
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
