"""Errors: bad input (one line naming the file, and line when known) and checks
that raised on a cell (one line naming the check, the cell and the cause)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


class InputError(Exception):
    """An input file is missing, unreadable, malformed or inconsistent.

    Rendered as ``file:line: message`` (``file: message`` without a line).
    """

    def __init__(self, path: Path | str | None, message: str, line: int | None = None) -> None:
        self.path = str(path) if path is not None else None
        self.line = line
        self.message = message
        super().__init__(str(self))

    def __str__(self) -> str:
        if self.path is None:
            return self.message
        where = self.path
        if self.line is not None:
            where += f":{self.line}"
        return f"{where}: {self.message}"


class ToolFailure(RuntimeError):
    """An external tool a check needs is missing or failed on a cell; its message
    says which tool and why (and where its log is)."""


@dataclass(frozen=True)
class CheckFailure:
    """One check that raised on one cell (`cell` "the library" when the check
    failed outside any one cell's work): the run is incomplete there."""

    check: str
    cell: str
    cause: str

    def __str__(self) -> str:
        return f"check {self.check} on {self.cell}: {self.cause}"

    def as_dict(self) -> dict:
        return {"check": self.check, "cell": self.cell, "cause": self.cause}


def cause_of(err: BaseException) -> str:
    """One line: a tool failure's own message, else the exception type and message
    (an unexpected exception is a bug in naclint, so its type matters)."""
    text = " ".join(str(err).split())
    if isinstance(err, ToolFailure):
        return text
    return f"{type(err).__name__}: {text}" if text else type(err).__name__


class CheckError(Exception):
    """Raised by `naclint.runner.run` after every check ran on every cell when any
    check raised on a cell.  Carries the failures and everything the run produced
    (findings, the context with what ran and what did not apply, seconds per
    check) so a caller can still report them."""

    def __init__(self, errors: list[CheckFailure], findings: list, ctx, per_check: dict[str, float]) -> None:
        self.errors = list(errors)
        self.findings = findings
        self.ctx = ctx
        self.per_check = per_check
        super().__init__(str(self))

    def __str__(self) -> str:
        return f"{len(self.errors)} check error(s): " + "; ".join(map(str, self.errors))
