"""Write a generated text file for a command line tool: one-line errors, exit codes."""
from __future__ import annotations

import sys
from collections.abc import Callable
from pathlib import Path


def write_or_fail(out: Path, produce: Callable[[], str], errors: tuple[type[Exception], ...] = ()) -> int:
    """Write produce() to `out`; on a known error or an OS error print one line
    naming the problem and return 2, else print 'wrote' and return 0."""
    try:
        text = produce()
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except errors as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except OSError as e:
        print(f"error: {e.filename or out}: {e.strerror}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0
