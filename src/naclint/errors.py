"""Bad-input errors: one line naming the file (and line when known)."""
from __future__ import annotations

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
