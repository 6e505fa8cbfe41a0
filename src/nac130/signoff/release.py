"""Tag and package the library's views (LEF, Liberty, Verilog from lib/).

    python -m nac130.signoff.release [--out build/release] [--no-tag]      (make release)

Refused, with the reason, while the unmet list (tech/unmet.toml) holds a row:
no release is cut before every row of the brief is built and met.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tarfile
import tomllib
from pathlib import Path

from . import unmet

REPO = unmet.REPO
VIEWS = ("*.lef", "*.lib", "*.v")       # what a release carries, from lib/


def version() -> str:
    return tomllib.loads((REPO / "pyproject.toml").read_text())["project"]["version"]


def refusal(rows: list[unmet.Row]) -> str:
    """Why no release may be cut now ("" when it may)."""
    if not rows:
        return ""
    return (f"refused: {len(rows)} row(s) of {unmet.UNMET.relative_to(REPO)} are not built or not met "
            f"({', '.join(r.id for r in rows)}); `make unmet` lists them")


def package(lib: Path, out: Path, name: str) -> Path:
    files = sorted(f for pat in VIEWS for f in lib.glob(pat))
    if not files:
        raise FileNotFoundError(f"no LEF, Liberty or Verilog in {lib}")
    out.mkdir(parents=True, exist_ok=True)
    tar = out / f"{name}.tar.gz"
    with tarfile.open(tar, "w:gz") as t:
        for f in files:
            t.add(f, arcname=f"{name}/{f.name}")
    return tar


def _tag(tag: str) -> str:
    """Tag HEAD; a problem as one line ("" when tagged)."""
    if subprocess.run(["git", "status", "--porcelain"], cwd=REPO, capture_output=True, text=True).stdout.strip():
        return "the work tree has uncommitted changes"
    r = subprocess.run(["git", "tag", "-a", tag, "-m", f"nac130 {tag}"], cwd=REPO, capture_output=True, text=True)
    return r.stderr.strip().splitlines()[0] if r.returncode else ""


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--unmet", type=Path, default=unmet.UNMET)
    ap.add_argument("--lib", type=Path, default=REPO / "lib")
    ap.add_argument("--out", type=Path, default=REPO / "build" / "release")
    ap.add_argument("--no-tag", action="store_true", help="package only")
    a = ap.parse_args(argv)
    try:
        why = refusal(unmet.load(a.unmet))
    except unmet.UnmetError as e:
        print(f"release: error: {e}", file=sys.stderr)
        return 2
    if why:
        print(f"release: {why}", file=sys.stderr)
        return 1
    name = f"nac130-{version()}"
    try:
        tar = package(a.lib, a.out, name)
    except FileNotFoundError as e:
        print(f"release: error: {e}", file=sys.stderr)
        return 2
    if not a.no_tag:
        problem = _tag(f"v{version()}")
        if problem:
            print(f"release: error: cannot tag v{version()}: {problem}", file=sys.stderr)
            return 2
    print(f"release: wrote {tar}" + ("" if a.no_tag else f", tagged v{version()}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
