"""Sign-off of the whole library: build, DRC (Magic + KLayout deck) between
taps and in an abutment array, extraction, LVS, extracted simulation at tt
and ss.  Cells run in parallel; every stage's verdict comes from its runner.

    python -m nac130.signoff.flow [--jobs N] [--report reports/signoff.md] [--quiet] [cells...]

A line per layout on stderr as it finishes, and a summary (--quiet: none).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from nac130 import arrays, cells as _cells, template as _template, verilog
from nac130.build import write_gds
from nac130.progress import Progress
from nac130.spec import CellSpec

from . import (benches, bias_bench, bias_point, conv_bench, klayout_deck, magic, mcml_figures, netgen,
               ngspice, seq_bench, tools)
from .tools import exit_unless_kit
from .figures import Fails
from .report import write_report

REPO = _template.REPO
CORNERS = ("tt", "ss")
BIAS_CORNERS = ("tt", "ss", "ff")     # bias cells: DC tests (issue 4)
ARRAY = "nac130__array"


@dataclass
class Stage:
    ok: bool | None          # None: does not apply to this cell
    errors: int = 0
    seconds: float = 0.0
    message: str = ""
    figures: dict = field(default_factory=dict)
    # figure id -> {point: value} past its limit (nac130.signoff.figures), and the
    # problems that are not such a figure (a wrong level, a missing measure)
    fails: dict = field(default_factory=dict)
    others: list = field(default_factory=list)

    @property
    def figures_only(self) -> bool:
        """Failed, and only because figures missed their limits: the unmet
        list (tech/unmet.toml) decides whether that is known."""
        return self.ok is False and bool(self.fails) and not self.others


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


def sim_stage(spec: CellSpec, pex: Path, corner: str, work: Path, tpl, extra: tuple[str, ...] = ()) -> Stage:
    """Extracted simulation at `corner`; `extra` netlist lines are added to
    the deck (tests plant faults with them)."""
    fails = Fails()
    if seq_bench.kind(spec.name):       # clocked cells: their own bench
        ok, problems, secs, figs = seq_bench.run_corner(spec, pex, corner, work, tpl, fails)
        return Stage(ok, len(problems), round(secs, 2), "; ".join(problems) or
                     "function, hold gain, setup/hold/clk-to-Q measured", figs,
                     fails.named(f"{spec.name} {corner}"), fails.others(problems))
    m = tpl["mcml"]
    rfn, rfp = bias_point.row_bias(corner)
    b = benches.BenchSpec(
        cell=spec.name, family=spec.family, ports=magic.subckt_ports(pex, spec.name),
        inputs=list(spec.inputs), outputs=list(spec.outputs), pairs=list(spec.pairs),
        rows=verilog.truth_table(spec), netlist=str(pex), vdd=tpl.num("library", "vdd"),
        rfn=rfn, rfp=rfp, swing=m["swing_target"],
        temperature=m["temperature"])
    text, expect = benches.deck(b, corner, extra)
    r = ngspice.run(text, work / f"sim_{corner}", spec.name, expect=expect)
    if not r.ok:
        return _stage(r)
    ok, problems, figs = benches.judge(b, r.measures, m["swing_min"], fails)
    if spec.family == "mcml":
        true_in = [p[0] for p in spec.pairs if p[0] in spec.inputs]
        ok2, p2, f2 = benches.skew(figs, true_in, [p for p in spec.pairs if p[0] in spec.outputs],
                                   m["skew_tolerance"], fails)
        ok3, p3, f3 = mcml_figures.judge(b, r.measures, figs, m, fails)
        ok, problems, figs = ok and ok2 and ok3, problems + p2 + p3, {**figs, **f2, **f3}
    done = "function, swing, skew, gain, swing ratio and slope ratio met" if spec.family == "mcml" \
        else "function met"
    return Stage(ok, len(problems), round(r.seconds, 2), "; ".join(problems) or done, figs,
                 fails.named(f"{spec.name} {corner}"), fails.others(problems))


def run_cell(name: str, gds: Path, build: Path, tpl) -> dict[str, Stage]:
    spec = _cells.get(name)
    work = build / name
    top = f"{name}__taps"
    st: dict[str, Stage] = {}
    st["drc_magic"] = _stage(magic.drc(gds, top, work / "drc_magic"))
    st["drc_klayout"] = _stage(klayout_deck.run_deck(gds, top, work / "drc_klayout"))
    st["lvs"] = lvs_stage(name, gds, work)
    if isinstance(spec, CellSpec) and spec.family in KIND_STAGES:
        st.update(KIND_STAGES[spec.family](spec, gds, work, tpl))
    elif isinstance(spec, CellSpec):
        pex = magic.extract(gds, name, work / "pex", parasitic=True)
        for c in CORNERS:
            st[f"sim_{c}"] = sim_stage(spec, pex.spice, c, work, tpl) if pex.ok else \
                Stage(False, 1, pex.seconds, f"parasitic extraction: {pex.message}")
    else:
        for c in CORNERS:
            st[f"sim_{c}"] = Stage(None, message="no logic")
    return st


def _pex_all(names, gds: Path, work: Path) -> tuple[dict, str | None]:
    """Parasitic netlists and port orders of `names`, or the first failure."""
    out = {}
    for n in names:
        r = magic.extract(gds, n, work / "pex" / n, parasitic=True)
        if not r.ok:
            return out, f"parasitic extraction of {n}: {r.message}"
        out[n] = (str(r.spice), magic.subckt_ports(r.spice, n))
    return out, None


def converter_stages(spec: CellSpec, gds: Path, work: Path, tpl) -> dict[str, Stage]:
    """Transient chain inv -> c2m -> mcml_buf -> m2c -> inv at tt and ss."""
    m = tpl["mcml"]
    nets, err = _pex_all(conv_bench.CHAIN, gds, work)
    if err:
        return {f"sim_{c}": Stage(False, 1, 0.0, err) for c in CORNERS}
    rows = {tuple(i[p] for p in spec.inputs): o for i, o in verilog.truth_table(spec)}
    st = {}
    for c in CORNERS:
        text, expect = conv_bench.deck(c, nets, tpl.num("library", "vdd"), *bias_point.row_bias(c),
                                       m["temperature"])
        r = ngspice.run(text, work / f"sim_{c}", spec.name, expect=expect)
        if not r.ok:
            st[f"sim_{c}"] = _stage(r)
            continue
        problems, figs = conv_bench.judge(spec.name, r.measures, rows, tpl.num("library", "vdd"),
                                          m["swing_min"])
        st[f"sim_{c}"] = Stage(not problems, len(problems), round(r.seconds, 2),
                               "; ".join(problems) or "chain function and levels met", figs)
    return st


def bias_stages(spec: CellSpec, gds: Path, work: Path, tpl) -> dict[str, Stage]:
    """DC tests at tt, ss, ff (stored as sim_tt, sim_ss, dc_ff): no logic to
    compare with a Verilog model."""
    m, b = tpl["mcml"], tpl["bias_cells"]
    rfn = "RFN" in spec.drives          # the mirror's test; an RFP driver gets the swing test
    gates = [bias_bench.GATE] + [n for n in bias_bench.SWING_GATES[1:] if n in _cells.ALL and not rfn]
    need = ["nac130_mcml_rfn_1", "nac130_mcml_rfp_1", *gates]
    nets, err = _pex_all(need, gds, work)
    st = {}
    for c in BIAS_CORNERS:
        key = f"sim_{c}" if c in CORNERS else f"dc_{c}"
        if err:
            st[key] = Stage(False, 1, 0.0, err)
            continue
        cells = {n: (nets[n][0], nets[n][1], list(_cells.get(n).inputs), list(_cells.get(n).pairs))
                 for n in need}
        pts = bias_bench.points(tpl, supplies=rfn)
        text, expect = bias_bench.row_deck(c, cells, pts, m["swing_target"], m["temperature"], gates)
        r = ngspice.run(text, work / f"dc_{c}", spec.name, expect=expect)
        if not r.ok:
            st[key] = _stage(r)
            continue
        fails = Fails()
        if rfn:
            problems, figs = bias_bench.judge_rfn(r.measures, pts, b["match_tol"], fails)
        else:
            problems, figs = bias_bench.judge_rfp(r.measures, pts, gates, m["swing_target"],
                                                  b["swing_band"], fails)
        problems = list(dict.fromkeys(problems))    # both input states often fail alike
        st[key] = Stage(not problems, len(problems), round(r.seconds, 2),
                        "; ".join(problems) or "DC limits met", figs,
                        fails.named(f"{spec.name} {c}"), fails.others(problems))
    return st


KIND_STAGES = {"converter": converter_stages, "bias": bias_stages}


def run_array(gds: Path, build: Path) -> dict[str, Stage]:
    work = build / ARRAY
    return {"drc_magic": _stage(magic.drc(gds, ARRAY, work / "drc_magic")),
            "drc_klayout": _stage(klayout_deck.run_deck(gds, ARRAY, work / "drc_klayout"))}


def _reported(prog: Progress, name: str, fn, *args) -> dict[str, Stage]:
    """fn(*args) in a pool worker; its progress line as soon as it returns."""
    t0 = time.monotonic()
    st = fn(*args)
    prog.done(name, time.monotonic() - t0, [k for k, s in st.items() if s.ok],
              [k for k, s in st.items() if s.ok is False])
    return st


def signoff(names: list[str], build: Path, jobs: int, quiet: bool = False) -> dict:
    """Sign off `names` and the abutment array; a progress line per layout on
    stderr as it finishes (none with `quiet`)."""
    tpl = _template.default()
    t0 = time.monotonic()
    results: dict[str, dict[str, Stage]] = {}
    with Progress("signoff", len(names) + 1, "layouts", quiet) as prog:
        gds = prepare(names, build, tpl)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futs = {n: pool.submit(_reported, prog, n, run_cell, n, gds, build, tpl) for n in names}
            arr = pool.submit(_reported, prog, ARRAY, run_array, gds, build)
            for n, f in futs.items():
                results[n] = f.result()
            results[ARRAY] = arr.result()
    return {"results": results, "seconds": round(time.monotonic() - t0, 1), "jobs": jobs}


def passed(stages: dict[str, Stage]) -> bool:
    return all(s.ok is not False for s in stages.values())


def unknown_cell(names: list[str]) -> bool:
    """Print a one-line error for the first name the registry lacks."""
    try:
        for n in names:
            _cells.get(n)
    except KeyError as e:
        print(f"error: {e.args[0]}", file=sys.stderr)
        return True
    return False


def main(argv: list[str] | None = None) -> int:
    exit_unless_kit("nac130.signoff.flow")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="default: every cell")
    ap.add_argument("--jobs", type=int, default=tools.cpus())
    ap.add_argument("--build", type=Path, default=REPO / "build" / "signoff")
    ap.add_argument("--report", type=Path, default=None, help="write the markdown report here")
    ap.add_argument("--drafts", action="store_true", help="sign off the draft cells instead")
    ap.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    a = ap.parse_args(argv)
    names = a.cells or list(_cells.DRAFTS if a.drafts else _cells.ALL)
    if unknown_cell(names):
        return 2
    out = signoff(names, a.build.resolve(), a.jobs, a.quiet)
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
        write_report(out, a.report, drafts=a.drafts)
        print(f"wrote {a.report}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
