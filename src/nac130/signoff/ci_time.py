"""Time the CI run as CI sees it: a clean clone of HEAD, `.ci/run` with an empty HOME,
pinned to two CPUs.  Writes reports/ci_time.md with the wall time, the unmet list's
head line (printed last) and the time per stage (venv set-up, then each test module
from pytest's JUnit XML).

    python -m nac130.signoff.ci_time --cpus 0,1 --out reports/ci_time.md
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BUDGET_S = 60 * 60


def clone(dest: Path) -> str:
    if dest.exists():
        shutil.rmtree(dest)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(dest)], check=True)
    return subprocess.run(["git", "-C", str(dest), "rev-parse", "--short", "HEAD"],
                          check=True, capture_output=True, text=True).stdout.strip()


def per_module(junit: Path) -> dict[str, tuple[int, int, float]]:
    """module -> (tests, failures+errors, seconds)."""
    out: dict[str, list] = defaultdict(lambda: [0, 0, 0.0])
    for case in ET.parse(junit).getroot().iter("testcase"):
        mod = case.get("classname", "?").split(".")
        name = next((m for m in mod if m.startswith("test_")), ".".join(mod))
        row = out[name]
        row[0] += 1
        row[1] += any(c.tag in ("failure", "error") for c in case)
        row[2] += float(case.get("time", 0))
    return {k: tuple(v) for k, v in out.items()}


def cpu_list(spec: str) -> list[int]:
    """taskset's CPU list ('0,1', '2-3') as CPU numbers."""
    cpus: list[int] = []
    for part in spec.split(","):
        lo, _, hi = part.partition("-")
        cpus += range(int(lo), int(hi or lo) + 1)
    return sorted(set(cpus))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--home", type=Path, default=None,
                    help="HOME for the run (default: a new empty folder, as on a fresh machine)")
    ap.add_argument("--cpus", default="0,1", help="CPU list for taskset (two CPUs)")
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "ci_clone")
    ap.add_argument("--out", type=Path, default=ROOT / "reports" / "ci_time.md")
    a = ap.parse_args(argv)
    try:
        cpus = cpu_list(a.cpus)
    except ValueError:
        cpus = []
    if len(cpus) != 2:        # the budget is stated for two cores: time it on two, no other count
        print(f"ci_time: --cpus {a.cpus!r} names {len(cpus)} CPU(s); the CI budget is for 2",
              file=sys.stderr)
        return 2

    rev = clone(a.work)
    junit = a.work / "build" / "junit.xml"
    home = a.home or Path(tempfile.mkdtemp(prefix="ci_home_"))
    env = dict(os.environ, PYTEST_ADDOPTS=f"--junitxml={junit}", HOME=str(home))
    t0 = time.monotonic()
    proc = subprocess.run(["taskset", "-c", a.cpus, ".ci/run"], cwd=a.work, env=env,
                          capture_output=True, text=True)
    wall = time.monotonic() - t0
    log = a.work / "build" / "ci_run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(proc.stdout + proc.stderr)
    if not junit.exists():
        print(f"ci_time: no JUnit XML written; see {log}", file=sys.stderr)
        return 1
    mods = per_module(junit)
    tests_s = sum(m[2] for m in mods.values())
    # .ci/run ends with the unmet list (`make unmet`): its head line, after every test line
    unmet = [ln for ln in proc.stdout.splitlines() if ln.startswith("unmet:")]
    ok = proc.returncode == 0 and wall < BUDGET_S and bool(unmet)

    lines = [
        "# CI time",
        "",
        f"`python -m nac130.signoff.ci_time --cpus {a.cpus}`: clean clone of {rev}, `.ci/run` "
        f"pinned with `taskset -c {a.cpus}` (2 CPUs), HOME an empty folder.",
        "",
        f"- wall time: **{wall:.0f} s** (budget {BUDGET_S} s) — "
        f"{'within budget' if ok else 'FAILED' if proc.returncode else 'OVER BUDGET'}",
        f"- `.ci/run` exit code: {proc.returncode}",
        f"- venv set-up and collection (wall minus test time): {wall - tests_s:.0f} s",
        f"- printed last: `{unmet[-1] if unmet else 'NO UNMET LIST'}`",
        "",
        "| stage (test module) | tests | failed | seconds |",
        "|---|---:|---:|---:|",
    ]
    for name, (n, bad, s) in sorted(mods.items(), key=lambda kv: -kv[1][2]):
        lines.append(f"| {name} | {n} | {bad} | {s:.0f} |")
    a.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
