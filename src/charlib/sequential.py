"""Clock-to-Q and setup/hold of a latch for its Liberty view, measured by the
sign-off sequential bench (signoff.seq_bench) on the extracted netlist.

The bench gives one number per quantity (each copy drives a fan-out of one
copy of the cell, ideal 50 ps clock and data edges), so these arcs are 1x1
(`scalar`) tables; the header notes say so.  Clock-to-Q is the clock pair's
crossing to the Q - Q_N crossing; transitions are 20-80 % of each
single-ended output between its settled levels.
"""
from __future__ import annotations

from pathlib import Path

from signoff import ngspice, seq_bench

from . import CharError
from .cellinfo import CellInfo
from .config import Corner
from .deck import Levels
from .measure import ArcTables, Constraint


def note(tpl) -> list[str]:
    m = tpl["mcml"]
    return ["Latches: D -> Q tables as above with CLK high (transparent).  CLK -> Q (rising_edge) and",
            "setup_falling / hold_falling of D vs CLK are scalar (1x1): signoff.seq_bench on the extracted",
            f"netlist, ideal differential clock and data ({m['swing_target']} V, "
            f"{seq_bench.EDGE * 1e12:.0f} ps edges), Q loaded by one copy of the cell;",
            "setup / hold: first passing offset of a "
            f"{seq_bench.ROUNDS}-round {seq_bench.GRID}-point multisection, per D polarity."]


def latch(ci: CellInfo, netlist: Path, ports: list[str], corner: Corner, lv: Levels,
          tpl, work: Path) -> tuple[list[ArcTables], list[Constraint], float]:
    """CLK -> Q/Q_N arcs, setup and hold of D, seconds of ngspice."""
    m, L = tpl["mcml"], ci.latch
    b = seq_bench.SeqSpec(cell=ci.name, kind="latch", ports=ports, netlist=str(netlist), vdd=lv.vdd,
                          rfn=lv.rfn, rfp=lv.rfp, swing=lv.hi - lv.lo, swing_min=m["swing_min"],
                          gain_min=m["gain_min"], temperature=corner.temp)
    problems, f, secs = seq_bench.setup_hold(b, corner.process, work,
                                             lambda t, w, n, e: ngspice.run(t, w, n, expect=e))
    if problems:
        raise CharError(f"{ci.name} {corner.name}: sequential bench: {'; '.join(problems)} (under {work})")
    ns = lambda k: [[f[k] * 1e9]]
    arcs = [ArcTables(L.enable, L.q, "non_unate", "", cell_rise=ns("tcq_rise"), cell_fall=ns("tcq_fall"),
                      rise_transition=ns("ttr_q_rise"), fall_transition=ns("ttr_q_fall"),
                      timing_type="rising_edge", scalar=True),
            # Q_N rises when Q falls: the differential crossing is the same instant
            ArcTables(L.enable, L.qn, "non_unate", "", cell_rise=ns("tcq_fall"), cell_fall=ns("tcq_rise"),
                      rise_transition=ns("ttr_qn_rise"), fall_transition=ns("ttr_qn_fall"),
                      timing_type="rising_edge", scalar=True)]
    cons = [Constraint(L.data, L.enable, f"{t}_falling", f[f"{t}_rise"] * 1e9, f[f"{t}_fall"] * 1e9)
            for t in ("setup", "hold")]
    return arcs, cons, secs
