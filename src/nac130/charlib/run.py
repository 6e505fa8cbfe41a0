"""The characterisation flow: GDS, extraction and one ngspice run per cell and
corner, in parallel; then one Liberty file per corner."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nac130 import cells as _cells
from nac130 import template as _template
from nac130.generate import build
from nac130.progress import Progress
from nac130.spec import CellSpec

from . import liberty, netlists, sequential
from nac130.signoff import bias_point

from .cellinfo import info
from .config import CORNERS, DELAY_TH, SLEW_HI, SLEW_LO, TABLES, Corner
from .deck import Levels, groups
from .measure import CellData, characterise


def levels(family: str, corner: Corner, tpl, differential_inputs: bool = False) -> Levels:
    """Input drive levels and the row bias (V): MCML high = VDD, low = VDD - swing_target.
    A converter's inputs are MCML when they come in pairs (m2c), CMOS otherwise (c2m)."""
    m = tpl["mcml"]
    mcml_in = family == "mcml" or (family == "converter" and differential_inputs)
    lo = corner.vdd - float(m["swing_target"]) if mcml_in else 0.0
    return Levels(corner.vdd, lo, corner.vdd, *bias_point.row_bias(corner.process))


def notes(tpl) -> list[str]:
    m = tpl["mcml"]
    return [f"Delays at {DELAY_TH:.0%} and transitions {SLEW_LO:.0%}-{SLEW_HI:.0%} of each signal's own swing:",
            f"CMOS pins 0..VDD; MCML inputs driven differentially between VDD - {m['swing_target']} V and VDD,",
            "converters: c2m's input at CMOS levels, m2c's input pair at MCML levels,",
            "MCML outputs between their settled levels in the same transient (both outputs loaded alike).",
            "Bias: " + bias_point.describe() + ".",
            "MCML cells draw a constant tail current: it is their cell_leakage_power; internal_power is",
            "given for CMOS cells only (an MCML gate's supply current does not change when it switches).",
            "Input capacitance: charge from the input's source over an edge / input swing (middle table point)."]


def _one(spec: CellSpec, pex: tuple[Path, list[str]], build_dir: Path, corner: Corner,
         tpl) -> CellData:
    ci = info(spec)
    netlist, ports = pex
    tb = TABLES[ci.family]
    lv = levels(ci.family, corner, tpl, any(p in ci.complement for p in ci.inputs))
    # one folder per (corner, cell): the corners of a cell run at the same time,
    # and every ngspice run writes its .spiceinit into its folder
    work = build_dir / "sim" / corner.name / spec.name
    d = characterise(ci, netlist, ports, corner, tb, lv, work)
    if ci.clocked:
        arcs, d.constraints, secs = sequential.clocked(ci, netlist, ports, corner, lv, tb, tpl, work)
        d.arcs += arcs
        d.seconds += secs
    return d


def _reported(prog: Progress, name: str, stage: str, fn, *args):
    """fn(*args) in a pool worker, reported as `stage` of cell `name` (an
    exception is a failed stage, then raised as before)."""
    t0 = time.monotonic()
    try:
        v = fn(*args)
    except Exception:
        # no corner runs after a failed extraction: its line prints now
        prog.part(name, stage, False, time.monotonic() - t0, STAGES[:1] if stage == "pex" else STAGES)
        raise
    prog.part(name, stage, True, time.monotonic() - t0, STAGES)
    return v


STAGES = ("pex", *CORNERS)      # a cell's progress line: its extraction and each corner


def characterise_library(out: Path, build_dir: Path, jobs: int, tpl=None, quiet: bool = False) -> list[Path]:
    """Characterise every registered cell at every corner; return the .lib paths.
    A progress line per cell on stderr once all its corners are done (none with `quiet`)."""
    tpl = tpl or _template.default()
    gds = netlists.library_gds(build_dir / "nac130.gds")
    specs = list(_cells.ALL.values())
    canvases = {s.name: build(s, tpl) for s in specs}
    logic = [s for s in specs if isinstance(s, CellSpec)]
    # extract once per cell before the corners share the netlist
    with Progress("charlib", len(logic), quiet=quiet) as prog, ThreadPoolExecutor(max_workers=jobs) as pool:
        pex = dict(zip((s.name for s in logic), pool.map(
            lambda s: _reported(prog, s.name, "pex", netlists.extracted, gds, s.name, build_dir / "pex" / s.name),
            logic)))
        # longest runs first (transients x their length) so two workers finish together
        # (a clocked cell's sequential bench runs about as long as its two table groups)
        cost = {s.name: len(groups(info(s))) * (TABLES[info(s).family].t_settle + 1) * (2 if info(s).clocked else 1)
                for s in logic}
        order = sorted(((s, c) for c in CORNERS for s in logic), key=lambda sc: -cost[sc[0].name])
        futs = {(s.name, c): pool.submit(_reported, prog, s.name, c, _one, s, pex[s.name], build_dir,
                                         CORNERS[c], tpl)
                for s, c in order}
        data = {k: f.result() for k, f in futs.items()}
        data = {(s.name, c): data[(s.name, c)] for c in CORNERS for s in logic}
    out.mkdir(parents=True, exist_ok=True)
    files = []
    used = {info(s).family for s in logic}
    kinds = [k for k, on in (("latch", any(info(s).latch for s in logic)), ("dff", any(info(s).ff for s in logic)))
             if on]
    nts = notes(tpl) + (sequential.note(tpl, kinds) if kinds else [])
    for c, corner in CORNERS.items():
        rows = [(data.get((s.name, c)), canvases[s.name], s) for s in specs]
        text = liberty.library(f"nac130_{corner.name}", corner, rows,
                               {f: TABLES[f] for f in sorted(used)}, nts)
        path = out / f"nac130_{c}.lib"
        path.write_text(text)
        files.append(path)
    return files
