"""The user guide (docs/naclint.md) says what naclint does: its worked example runs
as written and prints what the guide shows, and its template table is the code's."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from naclint import config

REPO = Path(__file__).resolve().parents[1]
GUIDE = REPO / "docs" / "naclint.md"


def _block_after(text: str, marker: str) -> str:
    """The first fenced block after an HTML comment marker."""
    at = text.index(marker)
    m = re.compile(r"```\w*\n(.*?)```", re.S).search(text, at)
    return m.group(1)


def test_worked_example_runs_as_written(tmp_path):
    text = GUIDE.read_text()
    script = _block_after(text, "<!-- example:")
    shown = _block_after(text, "<!-- example output -->")
    env = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    p = subprocess.run(["bash", "-c", script], cwd=tmp_path, capture_output=True, text=True, env=env)
    assert p.returncode == 1, p.stderr          # 1: findings, as the guide says
    assert "Traceback" not in p.stderr
    out = p.stdout.replace(os.environ["PDK_ROOT"], "$PDK_ROOT")
    assert out == shown, out
    assert p.stderr.strip().splitlines()[-1] == "naclint: 7 finding(s) in 3 cell(s)"
    draft = (tmp_path / "hd_template.toml").read_text()
    for line in ('name = "unithd"', "nwell_y0 = 1.305", "psdm_y0 = 1.355"):
        assert line in draft
    assert (tmp_path / "hd.lyrdb").is_file()


def test_template_table_is_the_schema():
    text = GUIDE.read_text()
    table = text[text.index("<!-- schema: python -m naclint.config -->"):text.index("<!-- /schema -->")]
    assert table.split("\n", 1)[1].strip() == config.guide().strip()


def test_readme_links_the_guide():
    assert "docs/naclint.md" in (REPO / "README.md").read_text()
