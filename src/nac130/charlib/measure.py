"""Run a cell's deck and turn the echoed numbers into Liberty quantities.

Units out: ns, pF, nW, pJ (the library's units).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from nac130.signoff import ngspice

from . import CharError
from .cellinfo import CellInfo
from .config import Corner, Tables
from .deck import Levels, deck, groups, states

_LINE = re.compile(r"^MEAS\s+(\S+)\s+(\d+)\s+(\d+)\s+(\S+)\s*$", re.M)


@dataclass
class ArcTables:
    related: str
    output: str
    sense: str
    when: str
    cell_rise: list[list[float]]        # ns [slew][load]
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]
    rise_power: list[list[float]] | None = None    # pJ per output rise
    fall_power: list[list[float]] | None = None
    timing_type: str = "combinational"
    scalar: bool = False              # 1x1 tables written as Liberty `scalar`


@dataclass
class Constraint:
    """A setup or hold check of `pin` against `related` (ns, scalar)."""
    pin: str
    related: str
    timing_type: str                  # setup_falling | hold_falling | ...
    rise: float                       # D rising
    fall: float                       # D falling


@dataclass
class CellData:
    info: CellInfo
    corner: Corner
    tables: Tables | None
    leakage: list[tuple[dict[str, int], float]] = field(default_factory=list)  # (state, nW)
    cap: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall) pF
    arcs: list[ArcTables] = field(default_factory=list)
    swing: dict[str, float] = field(default_factory=dict)   # output -> V (MCML: settled swing)
    constraints: list[Constraint] = field(default_factory=list)
    seconds: float = 0.0


def parse(text: str) -> dict[tuple[str, int, int], float]:
    """Echoed ``MEAS tag i j value`` lines; a non-numeric value is an error."""
    out = {}
    for m in _LINE.finditer(text):
        try:
            out[(m.group(1), int(m.group(2)), int(m.group(3)))] = float(m.group(4))
        except ValueError:
            raise CharError(f"measurement {m.group(1)} [{m.group(2)},{m.group(3)}] = {m.group(4)!r}") from None
    return out


def _grid(vals, tag: str, tb: Tables, scale: float) -> list[list[float]]:
    try:
        return [[vals[(tag, i, j)] * scale for j in range(len(tb.loads))] for i in range(len(tb.slews))]
    except KeyError as e:
        raise CharError(f"missing measurement {e.args[0]}") from None


def characterise(ci: CellInfo, netlist: Path, ports: list[str], corner: Corner,
                 tb: Tables, lv: Levels, work: Path) -> CellData:
    """Run the one deck of `ci` at `corner` and fill a CellData."""
    text = deck(ci, str(netlist), ports, corner, tb, lv)
    r = ngspice.run(text, work, f"{ci.name}_{corner.name}")
    if not r.ok:
        raise CharError(f"{ci.name} {corner.name}: ngspice: {r.message} (log {r.log})")
    vals = parse(Path(r.log).read_text(errors="replace"))
    d = CellData(ci, corner, tb, seconds=r.seconds)
    for k, st in enumerate(states(ci)):
        if ("istat", k, 0) not in vals:
            raise CharError(f"{ci.name} {corner.name}: no static current for state {st} (log {r.log})")
        d.leakage.append((st, vals[("istat", k, 0)] * lv.vdd * 1e9))
    ic, jc = len(tb.slews) // 2, len(tb.loads) // 2
    swing_in = lv.hi - lv.lo
    for g, (rel, _side, arcs) in enumerate(groups(ci)):
        pins = [rel] + ([ci.complement[rel]] if rel in ci.complement else [])
        for p in pins:
            if p in d.cap:
                continue
            # charge delivered by the pin's source over its rising / falling edge window
            q_r, q_f = vals.get((f"g{g}_qin_{p}_r", ic, jc)), vals.get((f"g{g}_qin_{p}_f", ic, jc))
            if q_r is None or q_f is None:
                raise CharError(f"{ci.name}: no input charge for {p} (log {r.log})")
            # the complement moves the other way: its 'r' window is its fall
            c1, c2 = abs(q_r) / swing_in * 1e12, abs(q_f) / swing_in * 1e12
            d.cap[p] = (c1, c2) if p == rel else (c2, c1)
        p_stat = sum(v for _, v in d.leakage) / len(d.leakage) * 1e-9  # W
        for a in arcs:
            o = a.output.lower()
            rise_tag, fall_tag = (("r", "f") if a.sense == "positive_unate" else ("f", "r"))
            at = ArcTables(rel, a.output, a.sense, a.when,
                           cell_rise=_grid(vals, f"g{g}_{o}_{rise_tag}_delay", tb, 1e9),
                           cell_fall=_grid(vals, f"g{g}_{o}_{fall_tag}_delay", tb, 1e9),
                           rise_transition=_grid(vals, f"g{g}_{o}_{rise_tag}_trans", tb, 1e9),
                           fall_transition=_grid(vals, f"g{g}_{o}_{fall_tag}_trans", tb, 1e9))
            d.swing[a.output] = min(min(row) for row in _grid(vals, f"g{g}_{o}_swing", tb, 1.0))
            if ci.family == "cmos":
                at.rise_power, at.fall_power = _internal(vals, g, rise_tag, fall_tag, tb, lv, p_stat)
            d.arcs.append(at)
    return d


def _internal(vals, g: int, rise_tag: str, fall_tag: str, tb: Tables, lv: Levels,
              p_stat: float) -> tuple[list[list[float]], list[list[float]]]:
    """Internal energy (pJ) per output edge: supply energy over the edge's window
    minus static power over it, minus C_L * VDD^2 drawn to charge the load on a
    rising output (the tool's switching power accounts for that)."""
    def energy(tag: str, rising: bool) -> list[list[float]]:
        win = "window" if tag == "r" else "window2"
        out = []
        for i in range(len(tb.slews)):
            row = []
            for j, cl in enumerate(tb.loads):
                e = -vals[(f"g{g}_qdd_{tag}", i, j)] * lv.vdd - p_stat * vals[(f"g{g}_{win}", i, j)]
                if rising:
                    e -= cl * 1e-12 * lv.vdd ** 2
                row.append(e * 1e12)
            out.append(row)
        return out
    return energy(rise_tag, True), energy(fall_tag, False)
