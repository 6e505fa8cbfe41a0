"""The kit comes from $PDK_ROOT/$PDK through one function (nac130.signoff.tools.kit_dir);
a PDK naming no sky130A kit stops every entry point, and the test run itself, at
once with one line naming the kit."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from naclint.errors import InputError
from naclint.readers import layers
from nac130.signoff import ngspice
from nac130.signoff.tools import DEFAULT_PDK, ToolError, cpus, kit_dir, pdk_file

REPO = Path(__file__).resolve().parents[1]
ROOT = os.environ["PDK_ROOT"]         # conftest: /opt/pdk unless set


def test_pdk_unset_is_the_default_kit(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert kit_dir() == Path(ROOT, DEFAULT_PDK) and kit_dir().is_dir()
    assert pdk_file("libs.tech", "combined", "spinit").parent.parent.parent == kit_dir()


def test_missing_kit_is_one_line_naming_kit_and_folder(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError) as e:
        kit_dir()
    assert str(e.value) == (f"kit 'nokit' not found: {Path(ROOT, 'nokit')} does not exist "
                            f"(PDK_ROOT={ROOT}, PDK=nokit)")
    for f in (lambda: pdk_file("libs.tech"), lambda: ngspice.model_lib_line("tt")):
        with pytest.raises(ToolError, match="kit 'nokit' not found"):
            f()


def test_existing_kit_other_than_sky130a_is_refused(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError) as e:
        kit_dir()
    msg = str(e.value)
    assert "\n" not in msg and "'nokit'" in msg and str(tmp_path / "nokit") in msg
    assert "nac130" in msg and "naclint" in msg and f"defaults are for {DEFAULT_PDK}" in msg


def test_empty_pdk_or_unset_root_is_an_error(monkeypatch):
    monkeypatch.setenv("PDK", "")
    with pytest.raises(ToolError, match="PDK must name one folder"):
        kit_dir()
    monkeypatch.delenv("PDK")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ToolError, match="PDK_ROOT is not set"):
        kit_dir()


def test_naclint_kit_files_turn_the_error_into_input_error(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(InputError) as e:
        layers.pdk_file("libs.tech", "klayout", "tech", "sky130A.lyp")
    assert e.value.path is None and str(e.value).startswith("kit 'nokit' not found")


def test_cpus_is_the_affinity_mask():
    assert cpus() == len(os.sched_getaffinity(0)) >= 1


def _run(args: list[str], env_extra: dict[str, str], cwd: Path = REPO) -> subprocess.CompletedProcess:
    env = {**os.environ, "PYTHONPATH": str(REPO / "src"), **env_extra}
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, env=env, cwd=cwd)


def _entry_points(tmp: Path) -> dict[str, list[str]]:
    """Each entry point with outputs under `tmp` (nothing lands in the tree if one ran on)."""
    return {
        "naclint": ["-m", "naclint", "check", "--lef", str(REPO / "lib" / "nac130.lef"),
                    "--workdir", str(tmp / "naclint")],
        "nac130.signoff.flow": ["-m", "nac130.signoff.flow", "--build", str(tmp / "signoff"), "nac130_inv_1"],
        "nac130.charlib": ["-m", "nac130.charlib", "--out", str(tmp / "lib"), "--build", str(tmp / "charlib")],
        "nac130.charlib.compare_hd": ["-m", "nac130.charlib.compare_hd", "--out", str(tmp / "compare_hd.md"),
                               "--build", str(tmp / "compare_hd")],
        "nac130.signoff.kit_xor": ["-m", "nac130.signoff.kit_xor", str(tmp / "nac130.gds")],
    }


@pytest.mark.parametrize("name", ["naclint", "nac130.signoff.flow", "nac130.charlib", "nac130.charlib.compare_hd", "nac130.signoff.kit_xor"])
def test_entry_point_stops_at_once_on_a_missing_kit(name, tmp_path):
    r = _run(_entry_points(tmp_path)[name], {"PDK": "nokit"})
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode != 0, (r.stdout, r.stderr)
    assert len(lines) == 1 and "nokit" in lines[0], r.stderr
    assert "Traceback" not in r.stderr and not r.stdout.strip(), (r.stdout, r.stderr)
    # stopped before its first step: nothing written
    assert not any(tmp_path.iterdir()), sorted(tmp_path.rglob("*"))


def test_test_run_stops_at_once_on_a_missing_kit():
    r = _run(["-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_template.py"], {"PDK": "nokit"})
    assert r.returncode != 0
    out = [ln for ln in (r.stdout + r.stderr).splitlines() if "nokit" in ln]
    assert out and "kit 'nokit' not found" in out[0], r.stdout + r.stderr
    assert " passed" not in r.stdout and "Traceback" not in r.stdout + r.stderr


def test_a_program_needing_no_kit_is_not_stopped():
    """Only the programs that read the kit stop early (nac130.charlib.stanet writes Verilog)."""
    r = _run(["-m", "nac130.charlib.stanet", "--help"], {"PDK": "nokit"})
    assert r.returncode == 0 and "usage" in r.stdout, r.stderr


def test_make_stops_at_once_naming_the_kit():
    """The Makefile reads PDK too: `make` with a kit that is not there stops before any recipe."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    r = subprocess.run(["make", "-n", "test", "PDK=nokit"], cwd=REPO, capture_output=True, text=True, env=env)
    err = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode != 0 and not r.stdout.strip()
    assert len(err) == 1 and "kit 'nokit' not found" in err[0], r.stderr
    # the unmet list needs no kit: CI prints it whatever happened
    r = subprocess.run(["make", "-s", "unmet", "PDK=nokit"], cwd=REPO, capture_output=True, text=True, env=env)
    assert r.returncode == 0 and r.stdout.startswith("unmet: "), r.stderr
