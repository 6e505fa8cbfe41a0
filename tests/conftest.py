"""Shared fixtures: the generated library and sign-off helpers."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("TMPDIR", "/tmp")

from nac130 import arrays, cells, template  # noqa: E402
from nac130.canvas import DBU, Canvas  # noqa: E402
from nac130.generate import build  # noqa: E402
from nac130.signoff.tools import ToolError, kit_dir  # noqa: E402

# the kit every test reads: $PDK_ROOT/$PDK, checked once at import
try:
    KIT = kit_dir()
    KIT_ERROR = ""
except ToolError as _e:
    KIT, KIT_ERROR = None, str(_e)


def pytest_configure(config):
    """A PDK_ROOT / PDK naming no sky130A kit stops the whole run at once, with
    the one-line reason (no test would mean anything without the kit)."""
    if KIT_ERROR:
        pytest.exit(KIT_ERROR, returncode=2)


@pytest.fixture(scope="session")
def tpl():
    return template.default()


def write_between_taps(canvas: Canvas, path: Path) -> Path:
    """GDS holding `canvas` (possibly damaged) placed between two tap cells."""
    tap = template.default()["taps"]["cell"]
    layout = kdb.Layout()
    layout.dbu = DBU
    build(cells.get(tap)).to_cell(layout)
    canvas.to_cell(layout)
    arrays.between_taps(layout, canvas.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
