"""Characterise every cell of nac130.cells.ALL at every corner; write the Liberty files.

    python -m nac130.charlib [--out lib] [--build build/charlib] [--jobs N] [--quiet]

Writes <out>/nac130_<corner>.lib for each corner of nac130.charlib.config.CORNERS.
A line per cell on stderr as its corners finish, and a summary (--quiet: none).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from nac130 import template as _template
from nac130.generate import LayoutError
from nac130.template import TemplateError
from nac130.signoff.tools import ToolError, cpus, exit_unless_kit

from . import CharError
from .run import characterise_library


def main(argv: list[str] | None = None) -> int:
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    exit_unless_kit("charlib")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=_template.REPO / "lib")
    ap.add_argument("--build", type=Path, default=_template.REPO / "build" / "charlib")
    ap.add_argument("--jobs", type=int, default=cpus())
    ap.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    a = ap.parse_args(argv)
    os.environ.setdefault("TMPDIR", "/tmp")
    t0 = time.monotonic()
    try:
        files = characterise_library(a.out.resolve(), a.build.resolve(), a.jobs, quiet=a.quiet)
    except (CharError, LayoutError, TemplateError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except OSError as e:
        print(f"error: {e.filename}: {e.strerror}", file=sys.stderr)
        return 2
    for f in files:
        print(f"wrote {f}")
    print(f"charlib: {time.monotonic() - t0:.1f} s with {a.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
