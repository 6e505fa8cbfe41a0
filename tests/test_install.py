"""A user installs naclint as a package (`pip install .`, not editable) into a fresh
venv and runs the user guide's worked example on the kit's hd cells: the installed
packages are only `naclint` and `nac130`, the default template ships with them, and
`naclint --version` names the installed version."""
from __future__ import annotations

import os
import subprocess
import sys
import tarfile
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
GUIDE = REPO / "docs" / "naclint.md"
sys.path.insert(0, str(Path(__file__).parent))
from test_naclint_guide import _block_after  # noqa: E402  (the guide's example, parsed once)


def _tracked_copy(dest: Path) -> Path:
    """What is committed (git ls-files), copied apart: the install sees no build/ or .venv/."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, text=True,
                           check=True).stdout.split("\0")
    tar = dest.with_suffix(".tar")
    with tarfile.open(tar, "w") as t:
        for f in filter(None, files):
            t.add(REPO / f, arcname=f)
    with tarfile.open(tar) as t:
        t.extractall(dest, filter="data")
    return dest


@pytest.fixture(scope="module")
def venv(tmp_path_factory) -> Path:
    tmp = tmp_path_factory.mktemp("install")
    src = _tracked_copy(tmp / "src")
    env = dict(os.environ, HOME=str(tmp / "home"), PIP_DISABLE_PIP_VERSION_CHECK="1")
    subprocess.run([sys.executable, "-m", "venv", str(tmp / "v")], check=True)
    p = subprocess.run([str(tmp / "v" / "bin" / "pip"), "install", "--quiet", str(src)],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 0, p.stderr[-2000:]
    return tmp / "v"


def _site(venv: Path) -> Path:
    return next((venv / "lib").glob("python3*/site-packages"))


def test_install_holds_only_the_project_packages(venv):
    site = _site(venv)
    for name in ("signoff", "charlib", "block", "tests"):
        assert not (site / name).exists(), f"top-level package '{name}' installed"
    assert (site / "nac130" / "data" / "nac130_template.toml").is_file()
    assert (site / "nac130" / "block" / "flow.tcl").is_file()


def test_version(venv):
    p = subprocess.run([str(venv / "bin" / "naclint"), "--version"], capture_output=True, text=True)
    version = subprocess.run([str(venv / "bin" / "python"), "-c",
                              "import importlib.metadata as m; print(m.version('naclint'))"],
                             capture_output=True, text=True, check=True).stdout.strip()
    assert p.returncode == 0 and p.stdout.strip() == f"naclint {version}", (p.stdout, p.stderr)


def test_guide_example_runs_from_the_install(venv, tmp_path):
    text = GUIDE.read_text()
    script, shown = _block_after(text, "<!-- example:"), _block_after(text, "<!-- example output -->")
    # the installed naclint first on PATH, and no checkout on the import path
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    env["PATH"] = f"{venv / 'bin'}{os.pathsep}{env['PATH']}"
    p = subprocess.run(["bash", "-c", script], cwd=tmp_path, capture_output=True, text=True, env=env)
    assert p.returncode == 1 and "Traceback" not in p.stderr, p.stderr      # 1: findings
    assert p.stdout.replace(os.environ["PDK_ROOT"], "$PDK_ROOT") == shown, p.stdout
    assert str(REPO) not in p.stdout + p.stderr


def test_default_template_is_the_packaged_one(venv, tmp_path):
    """No --template: the installed package's own template is found (and, being a
    12-track MCML template, names itself when the hd cells' height differs)."""
    hd = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd"
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    p = subprocess.run([str(venv / "bin" / "naclint"), "check", "--lef", str(hd / "lef" / "sky130_fd_sc_hd.lef"),
                        "--gds", str(hd / "gds" / "sky130_fd_sc_hd.gds"), "--cells", "sky130_fd_sc_hd__inv_1",
                        "--pairs", "none", "--no-pex"], cwd=tmp_path, capture_output=True, text=True, env=env)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1, p.stderr
    assert f"{_site(venv)}/nac130/data/nac130_template.toml" in lines[0], lines[0]
