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
