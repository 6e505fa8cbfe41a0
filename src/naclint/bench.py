"""Benchmark: naclint against the kit's KLayout deck over the same cells.

For each library size (half the cells, every other one by name; then all) the
run is: naclint on those cells (one process, every check, no Magic extraction),
then sky130A_mr.drc (FEOL, BEOL, off-grid; `--deck-threads` threads) over one
GDS placing those same cells side by side under one top cell.  Each is a
fresh child process; wall time and its peak resident memory (wait4) are taken.

    python -m naclint.bench tests/cases/hd/sky130_fd_sc_hd.toml --out build/hd/bench.json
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


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="naclint.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("manifest", type=Path)
    ap.add_argument("--workdir", type=Path, default=Path("build/hd/bench"))
    ap.add_argument("--deck-threads", type=int, default=2)
    ap.add_argument("--out", type=Path, default=Path("build/hd/bench.json"))
    a = ap.parse_args(argv)
    try:
        rows = run(a.manifest, a.workdir, a.deck_threads)
    except InputError as e:
        print(f"naclint.bench: error: {e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(rows, indent=1))
    print(f"{'size':5s} {'cells':>5s} {'naclint s':>9s} {'deck s':>7s} {'ratio':>6s} "
          f"{'naclint c/s':>11s} {'deck c/s':>8s} {'naclint MiB':>11s} {'deck MiB':>8s}")
    for r in rows:
        print(f"{r['size']:5s} {r['cells']:5d} {r['naclint_s']:9.1f} {r['deck_s']:7.1f} {r['ratio']:6.2f} "
              f"{r['naclint_cells_per_s']:11.1f} {r['deck_cells_per_s']:8.1f} {r['naclint_mib']:11d} {r['deck_mib']:8d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
