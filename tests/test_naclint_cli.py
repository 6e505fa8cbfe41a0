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
TEMPLATE = REPO / "src" / "nac130" / "data" / "nac130_template.toml"
CDL = REPO / "cells" / "schematics"
BASE = ["--template", str(TEMPLATE), "--no-pex"]
CLEAN_CHECKS = ["--checks", "abutment", "wells", "offgrid", "views", "differential", "bias"]
MCML = "nac130_mcml_buf_1"
# the flags a manifest stands for (tests/cases/naclint/nac130.toml), pex on, every check
MANIFEST_FLAGS = ["--cdl", CDL, "--template", TEMPLATE]


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    from nac130 import build, cells
    out = tmp_path_factory.mktemp("cli") / "nac130.gds"
    build.write_gds([n for n in cells.ALL if (CDL / f"{n}.spice").exists()], out)
    return out


@pytest.fixture(scope="module")
def mcml_gds(tmp_path_factory) -> Path:
    """A library of one MCML cell."""
    from nac130 import build
    out = tmp_path_factory.mktemp("cli_mcml") / "mcml.gds"
    build.write_gds([MCML], out)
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
    assert set(f0) == {"cell", "check", "layer", "x", "y", "rule", "source", "message", "cell_level", "marker"}
    assert "time per cell" in err and "nac130_mcml_buf_1" in err
    r = rdb.ReportDatabase("")
    r.load(str(db))
    assert r.num_items() == data["count"]


def test_manifest(capsys, gds, tmp_path):
    m = tmp_path / "m.toml"
    m.write_text(f'gds = "{gds}"\ncdl = ["{CDL}"]\ntemplate = "{TEMPLATE}"\n')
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


def _errors(err: str) -> list[str]:
    return [ln for ln in err.splitlines() if ln.startswith("naclint: error: ")]


def _fake_magic(tmp_path: Path, monkeypatch) -> None:
    """A `magic` first on PATH that prints nothing and exits 0 (a broken install)."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "magic").write_text("#!/bin/sh\nexit 0\n")
    (bin_ / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")


def test_broken_magic_is_an_error(capsys, mcml_gds, tmp_path, monkeypatch):
    _fake_magic(tmp_path, monkeypatch)
    rc, out, err = run(capsys, "--gds", mcml_gds, *MANIFEST_FLAGS, "--workdir", tmp_path / "w")
    assert rc == 2, out + err
    assert _errors(err) == [next(ln for ln in err.splitlines() if "Magic extraction" in ln)], err
    line = _errors(err)[0]
    assert line.startswith(f"naclint: error: check differential on {MCML}: Magic extraction of {MCML} failed: ")
    assert "no sentinel" in line and "(log " in line and "Traceback" not in err
    assert "0 finding(s) in 1 cell(s); 1 check error(s)" in err    # the other checks still ran


def test_magic_missing_is_an_error(capsys, mcml_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))       # no magic anywhere
    rc, out, err = run(capsys, "--gds", mcml_gds, *MANIFEST_FLAGS, "--workdir", tmp_path / "w")
    assert rc == 2, out + err
    assert _errors(err) == [f"naclint: error: check differential on {MCML}: magic not found on PATH: "
                            "the extracted-capacitance check needs it (--no-pex turns that part off)"], err


def test_no_pex_says_why_extraction_did_not_run(capsys, mcml_gds, tmp_path, monkeypatch):
    _fake_magic(tmp_path, monkeypatch)              # never called with --no-pex
    rc, out, err = run(capsys, "--gds", mcml_gds, *MANIFEST_FLAGS, "--no-pex", "--workdir", tmp_path / "w")
    assert rc == 0, out + err
    assert not _errors(err)
    assert (f"naclint: note: check differential.extracted_c not applicable to 1 cell(s) ({MCML}): --no-pex"
            in err), err


def test_unexpected_exception_is_an_error(capsys, gds, tmp_path, monkeypatch):
    """A check raising ValueError on one cell: exit 2 naming check, cell and cause;
    the same check's and the other checks' findings are still printed, and JSON
    lists the error."""
    from naclint import damage
    from naclint.checks import offgrid
    ly = kdb.Layout()
    ly.read(str(gds))
    damage.nwell_hole(ly, "nac130_inv_1", 3.8, 0.2)       # a wells finding on inv_1
    damage.pin_offgrid(ly, MCML, "Z", 0.002)              # an offgrid finding after inv_1
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    real = offgrid.check_cell

    def broken(ctx, c):
        if c.name == "nac130_inv_1":
            raise ValueError("planted failure")
        return real(ctx, c)
    monkeypatch.setattr(offgrid, "check_cell", broken)
    rc, out, err = run(capsys, "--gds", bad, "--cdl", CDL, *BASE, *CLEAN_CHECKS, "--workdir", tmp_path)
    assert rc == 2, out + err
    assert _errors(err) == ["naclint: error: check offgrid on nac130_inv_1: ValueError: planted failure"], err
    assert "nac130_inv_1: [wells]" in out and f"{MCML}: [offgrid]" in out
    rc, out, _ = run(capsys, "--gds", bad, "--cdl", CDL, *BASE, *CLEAN_CHECKS, "--json", "--workdir", tmp_path)
    data = json.loads(out)
    assert rc == 2 and data["count"] > 0
    assert data["errors"] == [{"check": "offgrid", "cell": "nac130_inv_1", "cause": "ValueError: planted failure"}]


def test_version(capsys):
    from importlib import metadata
    with pytest.raises(SystemExit) as e:
        main(["--version"])
    assert e.value.code == 0
    assert capsys.readouterr().out == f"naclint {metadata.version('naclint')}\n"


def test_progress_lines_and_quiet(capsys, gds, tmp_path):
    """A line on stderr per stage as it finishes (reading, then each check: cells,
    findings, errors, seconds) and a summary; --quiet drops those and nothing else."""
    args = ["--gds", gds, "--cdl", CDL, *BASE, *CLEAN_CHECKS, "--workdir", tmp_path]
    rc, out, err = run(capsys, *args)
    rc_q, out_q, err_q = run(capsys, *args, "--quiet")
    assert rc == rc_q == 0 and out == out_q
    lines = err.splitlines()
    stages = [ln.split(":")[1].strip() for ln in lines
              if ln.startswith("naclint: ") and not ln.startswith(("naclint: note:", "naclint: error:"))
              and " in " not in ln.split(":")[1]]
    assert stages == ["read"] + CLEAN_CHECKS[1:] + ["done"], err
    n = len(gds_cells(gds))
    assert any(ln.startswith(f"naclint: abutment: {n} of {n} cell(s), 0 finding(s), 0 error(s), ") and ln.endswith(" s")
               for ln in lines), err
    assert any(ln.startswith("naclint: differential: ") and " not applicable), " in ln for ln in lines), err
    assert any(ln.startswith(f"naclint: done: {len(CLEAN_CHECKS) - 1} check(s), 0 finding(s), 0 error(s), ")
               for ln in lines), err
    assert err_q.splitlines() == [ln for ln in lines if ln.split(":")[1].strip() not in stages], err_q
    assert lines[-1] == err_q.splitlines()[-1] == f"naclint: 0 finding(s) in {n} cell(s)"


def gds_cells(path: Path) -> list[str]:
    ly = kdb.Layout()
    ly.read(str(path))
    return [c.name for c in ly.each_cell()]
