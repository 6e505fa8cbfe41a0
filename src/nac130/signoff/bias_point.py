"""The row's bias voltages at a corner, as the library's bias cells set them.

A row is biased by the RFN current mirror (IREF = the tail current) and the
RFP replica-bias cell (VREF = VDD - swing target).  The gate benches take
the DC operating point of those two cells' parasitic-extracted layouts at
the bench's corner (the same extraction as the gates': a schematic mirror
next to an extracted tail missed 10 uA by a third) and hold RFN / RFP there: a fixed tt bias at ss would starve
the tail (8 uA) and shrink every swing, which is a bias fault, not a gate's.
The RFP loop itself is not simulated per bench: it needs >= 100 fF on the
track to settle (reports/mcml_bias.md); its DC point is what a row sees.
"""
from __future__ import annotations

import os
import threading
from functools import cache
from pathlib import Path

from nac130 import template as _template
from nac130.build import write_gds

from . import magic, ngspice
from .bias_bench import _inst   # port order from the extracted .subckt line
from .tools import ToolError

RFN_CELL, RFP_CELL = "nac130_mcml_rfn_1", "nac130_mcml_rfp_1"


def netlists(work: Path) -> dict[str, tuple[Path, list[str]]]:
    """Parasitic netlists and port orders of the two bias cells."""
    gds = work / "bias.gds"
    write_gds([RFN_CELL, RFP_CELL], gds)
    out = {}
    for c in (RFN_CELL, RFP_CELL):
        r = magic.extract(gds, c, work / c, parasitic=True)
        if not r.ok:
            raise ToolError(f"parasitic extraction of {c}: {r.message}")
        out[c] = (r.spice, magic.subckt_ports(r.spice, c))
    return out


def deck(corner: str, nets, vdd: float, iref: float, vref: float, temp: float) -> str:
    pw = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    return "\n".join([
        f"* row bias at {corner}: RFN mirror + RFP replica",
        ngspice.model_lib_line(corner),
        *(f".include {p}" for p, _ in nets.values()),
        f".temp {temp}",
        # the parasitic extraction merges IREF into RFN (one net by design)
        f"vdd vdd 0 {vdd}", f"vref vref 0 {vref}",
        f"iref vdd {'iref' if 'IREF' in nets[RFN_CELL][1] else 'rfn'} {iref}",
        _inst("xn", RFN_CELL, nets[RFN_CELL][1], {**pw, "IREF": "iref", "RFN": "rfn", "RFP": "rfp"}),
        # RFN reaches the RFP cell through a unity buffer: gates draw no DC
        # current, so the point is the same, and the mirror's 0-ohm tie no
        # longer sits in one matrix with the replica loop (which then
        # converged to a false point with RFN near 0 V)
        "erfn rfn_b 0 rfn 0 1",
        _inst("xp", RFP_CELL, nets[RFP_CELL][1], {**pw, "VREF": "vref", "RFN": "rfn_b", "RFP": "rfp"}),
        # the row's track load; the replica loop settles with >= 100 fF
        "crfp rfp 0 100f",
        ".control", "op",
        'echo "MEAS rfn $&v(rfn)"', 'echo "MEAS rfp $&v(rfp)"',
        "quit", ".endc", ".end", ""])


def describe() -> str:
    return ("RFN / RFP at each corner from the DC point of the bias cells' extracted layouts "
            "(RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target)")


_LOCK = threading.Lock()        # benches may run in threads of one process


def row_bias(corner: str, work: str | None = None) -> tuple[float, float]:
    """(RFN, RFP) in volts at `corner`; cached within one process only."""
    with _LOCK:
        return _row_bias(corner, work)


@cache
def _row_bias(corner: str, work: str | None) -> tuple[float, float]:
    # per process: sign-off runs cells in parallel processes
    w = Path(work or _template.REPO / "build" / "bias") / str(os.getpid())
    tpl = _template.load()
    m, vdd = tpl["mcml"], tpl.num("library", "vdd")
    text = deck(corner, _netlists(str(w)), vdd, m["tail_current"], vdd - m["swing_target"], m["temperature"])
    r = ngspice.run(text, w / f"bias_{corner}", "row_bias", expect=["rfn", "rfp"])
    if not r.ok:
        raise ToolError(f"row bias at {corner}: {r.message}")
    return round(r.measures["rfn"], 4), round(r.measures["rfp"], 4)


@cache
def _netlists(work: str):
    return netlists(Path(work))
