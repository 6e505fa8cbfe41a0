"""naclint on one big cell (issue 16): cells of 0.5, 1 and 2 million shapes, made by
`naclint.bigcell` with one planted fault for each geometric check, are each linted
in their own child process in under 1 GB of peak memory (wait4: that child's own
peak), and naclint reports every planted fault and nothing else.  No assertion on
time: `python -m naclint.bench --big` measures it."""
from __future__ import annotations

import os
import random

import klayout.db as kdb
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from naclint import bench  # noqa: E402
from naclint.bigcell import FAULTS  # noqa: E402
from naclint.checks import abutment  # noqa: E402

LIMIT = 10**9        # bytes: peak resident memory of the linting child


@pytest.mark.parametrize("shapes", bench.BIG_SIZES)
def test_big_cell_in_bounded_memory_reports_the_planted_faults(shapes, tmp_path):
    r = bench.big_row(shapes, tmp_path)
    assert abs(r["shapes"] - shapes) < 0.05 * shapes, r          # the cell is the size asked for
    assert r["exit"] == 1, r                                      # findings, no error
    assert r["planted_missing"] == [] and r["planted_found"] == len(FAULTS), r
    assert r["unexpected"] == [], r
    assert r["naclint_mib"] * 2**20 < LIMIT, f"peak {r['naclint_mib']} MiB linting {r['shapes']} shapes"


def test_tiled_seam_check_is_the_whole_check():
    """The row-seam width/space check of a wide window, tile by tile, gives exactly
    the whole window's violations (random boxes and a rail, fixed seed)."""
    rng = random.Random(16)
    for n in (300, 1500):
        boxes = [kdb.Box(0, -85, 200000, 85)]
        for _ in range(n):
            x, y = rng.randrange(0, 200000, 5), rng.randrange(-3000, 3000, 5)
            boxes.append(kdb.Box(x, y, x + rng.randrange(50, 2000, 5), y + rng.randrange(50, 800, 5)))
        reg = kdb.Region(boxes)
        tiled = abutment._errors(reg, 170, 170, kdb.Box(-3000, -3000, 203000, 3000))
        whole = abutment._errors(reg, 170, 170)
        for (t, kt), (w, kw) in zip(tiled, whole):
            assert kt == kw and t.count() == w.count() and (t ^ w).is_empty(), kt
