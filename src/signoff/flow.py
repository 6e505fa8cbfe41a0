"""Sign-off of the whole library: build, DRC (Magic + KLayout deck) between
taps and in an abutment array, extraction, LVS, extracted simulation at tt
and ss.  Cells run in parallel; every stage's verdict comes from its runner.

    python -m signoff.flow [--jobs N] [--report reports/signoff.md] [cells...]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from nac130 import arrays, cells as _cells, template as _template, verilog
from nac130.build import write_gds
from nac130.spec import CellSpec

from . import benches, klayout_deck, magic, netgen, ngspice, seq_bench
from .report import write_report

REPO = _template.REPO
CORNERS = ("tt", "ss")
ARRAY = "nac130__array"


@dataclass
class Stage:
    ok: bool | None          # None: does not apply to this cell
    errors: int = 0
    seconds: float = 0.0
    message: str = ""
    figures: dict = field(default_factory=dict)


def _stage(res, figures=None) -> Stage:
    msg = res.message
    if not res.ok and isinstance(getattr(res, "details", None), dict) and res.details:
        msg += ": " + "; ".join(f"{k} x{v}" for k, v in sorted(res.details.items()))
    return Stage(res.ok, res.errors, round(res.seconds, 2), msg, figures or {})


def prepare(names: list[str], out: Path, tpl) -> Path:
    """Library GDS (with `names`) plus the tap-wrapped copies and the
    abutment array of every row cell in it."""
    lib = out / "nac130.gds"
    everything = list(dict.fromkeys([*_cells.ALL, *names]))
    write_gds(everything, lib)
    layout = kdb.Layout()
    layout.read(str(lib))
    for n in names:
        arrays.between_taps(layout, n, tpl)
    row = [n for n in everything if n != tpl["taps"]["cell"]]
    arrays.abutment_array(layout, row, tpl, ARRAY)
    signoff_gds = out / "signoff.gds"
    layout.write(str(signoff_gds))
    return signoff_gds


def schematic(name: str) -> Path:
    return REPO / "cells" / "schematics" / f"{name}.spice"


def _devices(spice: Path, cell: str) -> int:
    inside, n = False, 0
    for line in spice.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == cell.lower():
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and low[:1] in ("x", "m"):
            n += 1
    return n


def lvs_stage(name: str, gds: Path, work: Path, sch: Path | None = None) -> Stage:
    """Extract `name` from `gds` and compare with its hand-written schematic."""
    t0 = time.monotonic()
    ext = magic.extract(gds, name, work / "lvs", parasitic=False)
    if not ext.ok:
        return Stage(False, 1, ext.seconds, f"extraction: {ext.message}")
    sch = sch or schematic(name)
    if not sch.exists():
        return Stage(False, 1, ext.seconds, f"no schematic {sch}")
    if _devices(sch, name) == 0:
        # device-less cells (tap, fill): netgen has nothing to compare, so
        # check there are no devices and the same ports by name
        got, want = set(magic.subckt_ports(ext.spice, name)), set(magic.subckt_ports(sch, name))
        n = _devices(ext.spice, name)
        ok = n == 0 and got == want
        msg = "ports match, no devices" if ok else f"devices={n}, ports {sorted(got)} vs {sorted(want)}"
        return Stage(ok, 0 if ok else 1, round(time.monotonic() - t0, 2), msg)
    r = netgen.lvs(ext.spice, name, sch, name, work / "lvs")
    return Stage(r.ok, r.errors, round(time.monotonic() - t0, 2), "; ".join(r.details) or r.message)


def sim_stage(spec: CellSpec, pex: Path, corner: str, work: Path, tpl) -> Stage:
    if seq_bench.kind(spec.name):       # clocked cells: their own bench
        ok, problems, secs, figs = seq_bench.run_corner(spec, pex, corner, work, tpl)
        return Stage(ok, len(problems), round(secs, 2), "; ".join(problems) or
                     "function, hold gain, setup/hold/clk-to-Q measured", figs)
    m = tpl["mcml"]
    b = benches.BenchSpec(
        cell=spec.name, family=spec.family, ports=magic.subckt_ports(pex, spec.name),
        inputs=list(spec.inputs), outputs=list(spec.outputs), pairs=list(spec.pairs),
        rows=verilog.truth_table(spec), netlist=str(pex), vdd=tpl.num("library", "vdd"),
        rfn=m["ideal_rfn"], rfp=m["ideal_rfp"], swing=m["swing_target"],
        temperature=m["temperature"])
    text, expect = benches.deck(b, corner)
    r = ngspice.run(text, work / f"sim_{corner}", spec.name, expect=expect)
    if not r.ok:
        return _stage(r)
    ok, problems, figs = benches.judge(b, r.measures, m["swing_min"])
    if spec.family == "mcml":
        true_in = [p[0] for p in spec.pairs if p[0] in spec.inputs]
        ok2, p2, f2 = benches.skew(figs, true_in, [p for p in spec.pairs if p[0] in spec.outputs],
                                   m["skew_tolerance"])
        ok, problems, figs = ok and ok2, problems + p2, {**figs, **f2}
    return Stage(ok, len(problems), round(r.seconds, 2), "; ".join(problems) or "function, swing and skew met", figs)


def run_cell(name: str, gds: Path, build: Path, tpl) -> dict[str, Stage]:
    spec = _cells.get(name)
    work = build / name
    top = f"{name}__taps"
    st: dict[str, Stage] = {}
    st["drc_magic"] = _stage(magic.drc(gds, top, work / "drc_magic"))
    st["drc_klayout"] = _stage(klayout_deck.run_deck(gds, top, work / "drc_klayout"))
    st["lvs"] = lvs_stage(name, gds, work)
    if isinstance(spec, CellSpec):
        pex = magic.extract(gds, name, work / "pex", parasitic=True)
        for c in CORNERS:
            st[f"sim_{c}"] = sim_stage(spec, pex.spice, c, work, tpl) if pex.ok else \
                Stage(False, 1, pex.seconds, f"parasitic extraction: {pex.message}")
    else:
        for c in CORNERS:
            st[f"sim_{c}"] = Stage(None, message="no logic")
    return st


def run_array(gds: Path, build: Path) -> dict[str, Stage]:
    work = build / ARRAY
    return {"drc_magic": _stage(magic.drc(gds, ARRAY, work / "drc_magic")),
            "drc_klayout": _stage(klayout_deck.run_deck(gds, ARRAY, work / "drc_klayout"))}


def signoff(names: list[str], build: Path, jobs: int) -> dict:
    tpl = _template.default()
    t0 = time.monotonic()
    gds = prepare(names, build, tpl)
    results: dict[str, dict[str, Stage]] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {n: pool.submit(run_cell, n, gds, build, tpl) for n in names}
        arr = pool.submit(run_array, gds, build)
        for n, f in futs.items():
            results[n] = f.result()
        results[ARRAY] = arr.result()
    return {"results": results, "seconds": round(time.monotonic() - t0, 1), "jobs": jobs}


def passed(stages: dict[str, Stage]) -> bool:
    return all(s.ok is not False for s in stages.values())


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="default: every cell")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--build", type=Path, default=REPO / "build" / "signoff")
    ap.add_argument("--report", type=Path, default=None, help="write the markdown report here")
    ap.add_argument("--drafts", action="store_true", help="sign off the draft cells instead")
    a = ap.parse_args(argv)
    names = a.cells or list(_cells.DRAFTS if a.drafts else _cells.ALL)
    try:
        for n in names:
            _cells.get(n)
    except KeyError as e:
        print(f"error: {e.args[0]}", file=sys.stderr)
        return 2
    out = signoff(names, a.build.resolve(), a.jobs)
    res = out["results"]
    (a.build / "results.json").write_text(json.dumps(
        {n: {k: vars(s) for k, s in st.items()} for n, st in res.items()}, indent=1))
    bad = []
    for n, st in res.items():
        line = "  ".join(f"{k}={'n/a' if s.ok is None else 'PASS' if s.ok else 'FAIL'}" for k, s in st.items())
        print(f"{n:26s} {line}")
        for k, s in st.items():
            if s.ok is False:
                bad.append(n)
                print(f"    {k}: {s.message}")
    print(f"sign-off: {len(res) - len(set(bad))}/{len(res)} pass in {out['seconds']} s with {a.jobs} jobs")
    if a.report:
        write_report(out, a.report)
        print(f"wrote {a.report}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
