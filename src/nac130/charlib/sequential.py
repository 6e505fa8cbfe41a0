"""Clock-to-Q and setup/hold of a latch or flip-flop for its Liberty view, on
the extracted netlist with the sign-off sequential bench's stimulus
(nac130.signoff.seq_bench).

CLK -> Q: NLDM over the family's slew/load index.  One deck per clock slew
(ideal differential clock ramp, 20-80 % = the index slew), one copy per load
and Q polarity (D changes long before the edge that moves Q: a latch's
opening edge, a flip-flop's rising edge; both outputs loaded alike with the
index load, no fan-out copy); the clock pair's crossing to the Q - Q_N
crossing, transitions 20-80 % of each single-ended output.
Setup / hold: seq_bench's multisection around the capturing edge (a latch's
closing edge, a flip-flop's rising edge; each copy drives one copy of the
cell, 50 ps edges), one number per D polarity, so scalar tables; the header
notes say so.
"""
from __future__ import annotations

from pathlib import Path

from nac130.signoff import ngspice, seq_bench

from . import CharError
from .cellinfo import CellInfo
from .config import SLEW_HI, SLEW_LO, Corner, Tables
from .deck import Levels
from .measure import ArcTables, Constraint

NS, PF = 1e-9, 1e-12


def note(tpl, kinds=("latch",)) -> list[str]:
    """Header notes for the clocked cells of `kinds` ("latch", "dff")."""
    m = tpl["mcml"]
    out = []
    if "latch" in kinds:
        out += ["Latches: D -> Q tables as above with CLK high (transparent); CLK -> Q (rising_edge) tables",
                "over clock slew and load, D settled before the opening edge.  setup_falling / hold_falling of"]
    if "dff" in kinds:
        out += ["Flip-flops: no D -> Q arc; CLK -> Q (rising_edge) tables over clock slew and load, D settled",
                "before the rising edge.  setup_rising / hold_rising of"]
    return out + [
        "D vs CLK are scalar (1x1): nac130.signoff.seq_bench on the extracted netlist, ideal differential",
        f"clock and data ({m['swing_target']} V, {seq_bench.EDGE * 1e12:.0f} ps edges), Q loaded by one copy "
        f"of the cell, first passing offset of a {seq_bench.ROUNDS}-round {seq_bench.GRID}-point",
        "multisection, per D polarity."]


def _cq_deck(b: seq_bench.SeqSpec, corner: str, slew: float, tb: Tables) -> tuple[str, list[str]]:
    """One clock slew (ns), every load: copies c<j>_<new>."""
    p = seq_bench._plan(b.kind)
    lines = seq_bench._head(b, corner, f"clock-to-Q at clock slew {slew} ns", p["clk"],
                            edge=slew * NS / (SLEW_HI - SLEW_LO))
    meas, expect = [], []
    for j, cl in enumerate(tb.loads):
        for new in (1, 0):
            tag = f"c{j}_{new}"
            lines += [f"vd_{tag} d_{tag} 0 {seq_bench._pwl(b, (1 - new, [(p['d_early'], new)]))}",
                      f"vdn_{tag} d_{tag}n 0 {seq_bench._pwl(b, (1 - new, [(p['d_early'], new)]), True)}",
                      seq_bench._inst(b, tag, f"d_{tag}", f"q_{tag}"),
                      f"cl_{tag} q_{tag} 0 {cl * PF:.6g}", f"cln_{tag} q_{tag}n 0 {cl * PF:.6g}",
                      f"e_{tag} dq_{tag} 0 q_{tag} q_{tag}n 1"]
            m, e = seq_bench.clock_to_q(tag, new, p["launch"] - 2 * NS, p["stop"] - 0.1 * NS, f"_{j}")
            meas += m
            expect += e
    lines += [f".tran 5p {p['stop']:.6g}", ".control", "run", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expect


def _clock_to_q(b, corner: Corner, tb: Tables, work: Path) -> tuple[dict, float]:
    """{measure: [[s per slew][per load]]}, seconds."""
    grids: dict[str, list[list[float]]] = {}
    secs = 0.0
    for i, slew in enumerate(tb.slews):
        text, expect = _cq_deck(b, corner.process, slew, tb)
        r = ngspice.run(text, work, f"{b.cell}_cq{i}", expect=expect)
        secs += r.seconds
        if not r.ok:
            raise CharError(f"{b.cell} {corner.name}: clock-to-Q at slew {slew} ns: {r.message} (log {r.log})")
        for k in expect:
            name, j = k.rsplit("_", 1)
            grids.setdefault(name, [[0.0] * len(tb.loads) for _ in tb.slews])[i][int(j)] = r.measures[k] / NS
    return grids, secs


# Liberty constraint types: the capturing edge of each kind
CONSTRAINT_EDGE = {"latch": "falling", "dff": "rising"}


def clocked(ci: CellInfo, netlist: Path, ports: list[str], corner: Corner, lv: Levels, tb: Tables,
            tpl, work: Path) -> tuple[list[ArcTables], list[Constraint], float]:
    """CLK -> Q/Q_N arcs, setup and hold of D, seconds of ngspice, for a
    latch or a flip-flop (`ci.clocked`)."""
    m, L = tpl["mcml"], ci.clocked
    kind = "latch" if ci.latch else "dff"
    b = seq_bench.SeqSpec(cell=ci.name, kind=kind, ports=ports, netlist=str(netlist), vdd=lv.vdd,
                          rfn=lv.rfn, rfp=lv.rfp, swing=lv.hi - lv.lo, swing_min=m["swing_min"],
                          gain_min=m["gain_min"], temperature=corner.temp)
    g, secs = _clock_to_q(b, corner, tb, work)
    problems, f, s2 = seq_bench.setup_hold(b, corner.process, work,
                                           lambda t, w, n, e: ngspice.run(t, w, n, expect=e))
    if problems:
        raise CharError(f"{ci.name} {corner.name}: sequential bench: {'; '.join(problems)} (under {work})")
    arcs = [ArcTables(L.enable, L.q, "non_unate", "", cell_rise=g["tcq_rise"], cell_fall=g["tcq_fall"],
                      rise_transition=g["ttr_q_rise"], fall_transition=g["ttr_q_fall"],
                      timing_type="rising_edge"),
            # Q_N rises when Q falls: the differential crossing is the same instant
            ArcTables(L.enable, L.qn, "non_unate", "", cell_rise=g["tcq_fall"], cell_fall=g["tcq_rise"],
                      rise_transition=g["ttr_qn_rise"], fall_transition=g["ttr_qn_fall"],
                      timing_type="rising_edge")]
    edge = CONSTRAINT_EDGE[kind]
    cons = [Constraint(L.data, L.enable, f"{t}_{edge}", f[f"{t}_rise"] * 1e9, f[f"{t}_fall"] * 1e9)
            for t in ("setup", "hold")]
    return arcs, cons, secs + s2

