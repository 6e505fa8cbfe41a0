"""Benchmarks of naclint.

Library (a manifest): naclint against the kit's KLayout deck over the same cells.
For each library size (half the cells, every other one by name; then all) the
run is: naclint on those cells (one process, every check, no Magic extraction),
then sky130A_mr.drc (FEOL, BEOL, off-grid; `--deck-threads` threads) over one
GDS placing those same cells side by side under one top cell.

    python -m naclint.bench tests/cases/hd/sky130_fd_sc_hd.toml --out build/hd/bench.json

Big cells (--big): naclint on one synthetic cell (`naclint.bigcell`) of 0.5, 1
and 2 million shapes (--sizes), every check, no Magic extraction: shapes,
seconds, peak memory, seconds per million shapes, and whether it reported the
planted faults and nothing else.

    python -m naclint.bench --big --out build/hd/bigcell_bench.json

Each run is a fresh child process; wall time and its peak resident memory
(wait4) are taken.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from . import library
from .errors import InputError
from .rules import default_deck
from nac130.signoff.klayout_deck import read_lyrdb

SPACING = 5.0   # um between placed cells: no DRC interaction between neighbours
BIG_SIZES = (500_000, 1_000_000, 2_000_000)


def measure(cmd: list[str], log: Path, out: Path | None = None) -> tuple[float, float, int]:
    """(wall s, peak RSS MiB, exit code) of one child process; stdout to `out` if given."""
    t = time.perf_counter()
    with open(log, "w") as fh, open(out or os.devnull, "w") as fo:
        p = subprocess.Popen(cmd, stdout=fo if out else fh, stderr=fh if out else subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    return time.perf_counter() - t, ru.ru_maxrss / 1024.0, os.waitstatus_to_exitcode(status)


def placed_gds(gds: Path, cells: list[str], out: Path, top: str) -> None:
    """One GDS: the kit's cells with a new top placing `cells` in rows."""
    ly = kdb.Layout()
    ly.read(str(gds))
    t = ly.create_cell(top)
    x = y = 0.0
    for n in cells:
        c = ly.cell(n)
        w = c.dbbox().width()
        t.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x, y)))
        x += w + SPACING
        if x > 200.0:
            x, y = 0.0, y + 2 * 2.72 + SPACING
    ly.write(str(out))


def run(manifest: Path, workdir: Path, threads: int) -> list[dict]:
    inp = library.read_manifest(manifest)
    lib, _, _ = library.load(inp)
    names = lib.cell_names
    deck = default_deck()
    rows = []
    for label, cells in (("half", names[::2]), ("all", names)):
        wd = (workdir / label).resolve()
        wd.mkdir(parents=True, exist_ok=True)
        cl = wd / "cells.txt"
        cl.write_text("\n".join(cells) + "\n")
        lint_cmd = [sys.executable, "-m", "naclint", "check", str(manifest), "--no-pex",
                    "--workdir", str(wd / "naclint"), "--json", "--cells", *cells]
        t_lint, m_lint, rc = measure(lint_cmd, wd / "naclint.log", wd / "naclint.json")
        if rc not in (0, 1):
            raise SystemExit(f"naclint.bench: error: naclint exited {rc} (log {wd / 'naclint.log'})")
        gds = wd / "placed.gds"
        placed_gds(Path(inp.gds), cells, gds, "naclint_bench")
        report = wd / "deck.lyrdb"
        deck_cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", "top_cell=naclint_bench",
                    "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                    "-rd", f"thr={threads}"]
        t_deck, m_deck, _ = measure(deck_cmd, wd / "deck.log")
        if not report.is_file():   # the deck exits 0 on failure: a missing report is one
            raise SystemExit(f"naclint.bench: error: the deck wrote no report (log {wd / 'deck.log'})")
        deck_items = sum(read_lyrdb(report)[0].values())
        lint_items = json.loads((wd / "naclint.json").read_text())["count"]
        rows.append(dict(size=label, cells=len(cells), naclint_findings=lint_items, deck_items=deck_items, naclint_s=round(t_lint, 2), naclint_mib=round(m_lint),
                         deck_s=round(t_deck, 2), deck_mib=round(m_deck), deck_threads=threads,
                         ratio=round(t_lint / t_deck, 3), naclint_cells_per_s=round(len(cells) / t_lint, 1),
                         deck_cells_per_s=round(len(cells) / t_deck, 1)))
        print(json.dumps(rows[-1]), flush=True)
    return rows


def big_row(shapes: int, workdir: Path) -> dict:
    """Generate the big cell of about `shapes` shapes in `workdir`, lint it (a child
    process each); its figures, and the planted faults it did and did not report."""
    from .bigcell import FAULTS
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    t_gen, _, rc = measure([sys.executable, "-m", "naclint.bigcell", "--shapes", str(shapes), "--out", str(workdir)],
                           workdir / "bigcell.log")
    if rc != 0:
        raise SystemExit(f"naclint.bench: error: naclint.bigcell exited {rc} (log {workdir / 'bigcell.log'})")
    facts = json.loads((workdir / "bigcell.json").read_text())
    cmd = [sys.executable, "-m", "naclint", "check", str(workdir / "bigcell.toml"), "--no-pex", "--json",
           "--workdir", str(workdir / "naclint")]
    t, mib, rc = measure(cmd, workdir / "naclint.log", workdir / "naclint.json")
    if rc not in (0, 1):
        raise SystemExit(f"naclint.bench: error: naclint exited {rc} (log {workdir / 'naclint.log'})")
    findings = json.loads((workdir / "naclint.json").read_text())["findings"]
    hit = [[f for f in findings if f["check"] == c and m in f["message"]] for c, m in FAULTS]
    planted = {id(f) for fs in hit for f in fs}
    return dict(target=shapes, shapes=facts["shapes"], rows=facts["rows"], sites=facts["sites"],
                generate_s=round(t_gen, 2), naclint_s=round(t, 2), naclint_mib=round(mib),
                s_per_mshapes=round(t / (facts["shapes"] / 1e6), 2), findings=len(findings), exit=rc,
                planted_found=sum(1 for fs in hit if len(fs) == 1), planted=len(FAULTS),
                planted_missing=[f"{c}: {m}" for (c, m), fs in zip(FAULTS, hit) if len(fs) != 1],
                unexpected=[f"{f['check']}: {f['message'][:160]}" for f in findings if id(f) not in planted])


def run_big(sizes: list[int], workdir: Path) -> list[dict]:
    rows = []
    for n in sizes:
        rows.append(big_row(n, workdir / str(n)))
        print(json.dumps(rows[-1]), flush=True)
    return rows


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="naclint.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("manifest", type=Path, nargs="?", help="the library's manifest (not with --big)")
    ap.add_argument("--big", action="store_true", help="big synthetic cells instead of a library")
    ap.add_argument("--sizes", type=int, nargs="+", default=list(BIG_SIZES), help="shapes per big cell")
    ap.add_argument("--workdir", type=Path, help="default build/hd/bench (--big: build/hd/bigcell)")
    ap.add_argument("--deck-threads", type=int, default=2)
    ap.add_argument("--out", type=Path, help="default build/hd/bench.json (--big: build/hd/bigcell_bench.json)")
    a = ap.parse_args(argv)
    if a.big == (a.manifest is not None):
        ap.error("give a manifest, or --big")
    if a.big:
        rows = run_big(a.sizes, a.workdir or Path("build/hd/bigcell"))
        out = a.out or Path("build/hd/bigcell_bench.json")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(rows, indent=1))
        print(f"{'shapes':>9s} {'naclint s':>9s} {'s/M shapes':>10s} {'peak MiB':>8s} {'planted':>7s} {'other':>5s}")
        for r in rows:
            print(f"{r['shapes']:9d} {r['naclint_s']:9.1f} {r['s_per_mshapes']:10.1f} {r['naclint_mib']:8d} "
                  f"{r['planted_found']:3d}/{r['planted']:<3d} {len(r['unexpected']):5d}")
        return 0 if all(r["planted_found"] == r["planted"] and not r["unexpected"] for r in rows) else 1
    try:
        rows = run(a.manifest, a.workdir or Path("build/hd/bench"), a.deck_threads)
    except InputError as e:
        print(f"naclint.bench: error: {e}", file=sys.stderr)
        return 2
    out = a.out or Path("build/hd/bench.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rows, indent=1))
    print(f"{'size':5s} {'cells':>5s} {'naclint s':>9s} {'deck s':>7s} {'ratio':>6s} "
          f"{'naclint c/s':>11s} {'deck c/s':>8s} {'naclint MiB':>11s} {'deck MiB':>8s}")
    for r in rows:
        print(f"{r['size']:5s} {r['cells']:5d} {r['naclint_s']:9.1f} {r['deck_s']:7.1f} {r['ratio']:6.2f} "
              f"{r['naclint_cells_per_s']:11.1f} {r['deck_cells_per_s']:8.1f} {r['naclint_mib']:11d} {r['deck_mib']:8d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
