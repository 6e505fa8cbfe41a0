"""`make lint` (part of the main job) writes only into build/: in a fresh clone it leaves
`git status` clean, and a second run reuses the GDS the first one built."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def _make(clone: Path, *goals: str) -> subprocess.CompletedProcess:
    # this test's interpreter stands in for the clone's .venv (-o: never remade here)
    vpy = sys.executable
    return subprocess.run(["make", "-o", vpy, f"VPY={vpy}", *goals], cwd=clone,
                          capture_output=True, text=True)


def test_make_lint_leaves_the_clone_clean(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(REPO), str(clone)], check=True)
    first = _make(clone, "lint")
    assert "Traceback" not in first.stderr, first.stderr[-2000:]
    assert first.returncode in (0, 1), first.stderr[-2000:]         # 1: findings, still a run
    gds = clone / "build" / "gds" / "nac130.gds"
    assert gds.is_file() and (clone / "build" / "naclint" / "naclint.lyrdb").is_file()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=clone, capture_output=True,
                            text=True, check=True).stdout
    assert status == "", status
    built = gds.stat().st_mtime_ns
    again = _make(clone, "--dry-run", "lint")
    assert "nac130.build" not in again.stdout, again.stdout          # the GDS is up to date
    assert "naclint check" in again.stdout
    assert gds.stat().st_mtime_ns == built
