"""`naclint check`: exit codes 0/1/2, output formats, manifest, one-line bad-input errors."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from naclint.cli import main  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "naclint"
TEMPLATE = REPO / "tech" / "nac130_template.toml"
CDL = REPO / "cells" / "schematics"
BASE = ["--template", str(TEMPLATE), "--rule", "naclint.min_pin_access=1", "--no-pex"]
CLEAN_CHECKS = ["--checks", "abutment", "wells", "offgrid", "views", "differential", "bias"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    from nac130 import build, cells
    out = tmp_path_factory.mktemp("cli") / "nac130.gds"
    build.write_gds([n for n in cells.ALL if (CDL / f"{n}.spice").exists()], out)
    return out


def run(capsys, *args) -> tuple[int, str, str]:
    rc = main(["check", *map(str, args)])
    o = capsys.readouterr()
    return rc, o.out, o.err


def test_clean_exit_0(capsys, gds, tmp_path):
    rc, out, err = run(capsys, "--gds", gds, "--cdl", CDL, *BASE, *CLEAN_CHECKS, "--workdir", tmp_path)
    assert rc == 0, out + err
    assert "0 finding(s)" in err and "view lef not given" in err


def test_findings_exit_1_with_json_lyrdb_stats(capsys, gds, tmp_path):
    import klayout.db as kdb
    from naclint import damage
    ly = kdb.Layout()
    ly.read(str(gds))
    damage.nwell_edge(ly, "nac130_inv_1", 0.2)          # an nwell edge pulled inside the cell
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    db = tmp_path / "f.lyrdb"
    rc, out, err = run(capsys, "--gds", bad, "--cdl", CDL, *BASE, "--json", "--lyrdb", db, "--stats",
                       "--workdir", tmp_path)
    assert rc == 1
    data = json.loads(out)
    assert data["count"] == len(data["findings"]) > 0
    f0 = data["findings"][0]
    assert set(f0) == {"cell", "check", "layer", "x", "y", "rule", "source", "message"}
    assert "time per cell" in err and "nac130_mcml_buf_1" in err
    r = rdb.ReportDatabase("")
    r.load(str(db))
    assert r.num_items() == data["count"]


def test_manifest(capsys, gds, tmp_path):
    m = tmp_path / "m.toml"
    m.write_text(f'gds = "{gds}"\ncdl = ["{CDL}"]\ntemplate = "{TEMPLATE}"\n'
                 '[rules]\n"naclint.min_pin_access" = 1\n')
    rc, out, err = run(capsys, m, *CLEAN_CHECKS, "--no-pex", "--workdir", tmp_path)
    assert rc == 0, out + err


def test_entry_point_subprocess(gds, tmp_path):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(p for p in sys.path if p))
    p = subprocess.run([sys.executable, "-m", "naclint", "check", "--gds", str(tmp_path / "none.gds")],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "Traceback" not in p.stderr
    assert p.stderr.strip().count("\n") == 0 and "none.gds: GDS file not found" in p.stderr


def _bad(capsys, *args) -> str:
    rc, out, err = run(capsys, *args, *BASE)
    assert rc == 2, out + err
    assert "Traceback" not in err and err.strip().count("\n") == 0, err
    return err


def test_bad_missing_file(capsys, tmp_path):
    assert "nope.lef: LEF file not found" in _bad(capsys, "--lef", tmp_path / "nope.lef")


def test_bad_truncated_gds(capsys, gds, tmp_path):
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:1000])
    assert "cut.gds: cannot read GDS" in _bad(capsys, "--gds", cut)


def test_bad_malformed_lef(capsys):
    assert "bad_end.lef:16: END B does not close PIN A" in _bad(capsys, "--lef", CASES / "bad_end.lef")


def test_bad_malformed_liberty(capsys):
    assert "bad_attr.lib:6:" in _bad(capsys, "--liberty", CASES / "bad_attr.lib")


def test_bad_unknown_layer_lef(capsys):
    assert "unknown_layer.lef:13: unknown layer 'li9'" in _bad(capsys, "--lef", CASES / "unknown_layer.lef")


def test_bad_unknown_layer_gds(capsys, tmp_path):
    ly = kdb.Layout()
    c = ly.create_cell("x")
    c.shapes(ly.layer(1, 0)).insert(kdb.Box(0, 0, 100, 100))
    f = tmp_path / "odd.gds"
    ly.write(str(f))
    assert "odd.gds: unknown layer(s) 1/0" in _bad(capsys, "--gds", f)


def test_bad_cell_missing_from_view(capsys, gds, tmp_path):
    cdl = tmp_path / "cdl"
    shutil.copytree(CDL, cdl)
    (cdl / "nac130_inv_1.spice").unlink()
    err = _bad(capsys, "--gds", gds, "--cdl", cdl)
    assert "cell nac130_inv_1 missing from the cdl view" in err and str(cdl) in err


def test_bad_manifest(capsys, tmp_path):
    m = tmp_path / "m.toml"
    m.write_text("gds = \n")
    assert "m.toml: malformed manifest" in _bad(capsys, m)
