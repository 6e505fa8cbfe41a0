"""One ngspice deck per cell and corner holding every table point.

The circuit is the extracted cell, ideal supplies, RFN/RFP at the bias cells' DC point
(nac130.signoff.bias_point), a pulse source per input (complements driven by the
inverted pulse) and a capacitor per output.  A `.control` block first runs
`op` for each input state (static supply current), then, per group of arcs
sharing a related pin, loops `foreach` over slew and load indices with
`alter` on the sources and capacitors, one `tran` per point.

Every number is echoed as ``MEAS <tag> <i> <j> <value>`` (SI units) and read
back by `measure.parse`.  Thresholds are fractions of each signal's own
swing: inputs from their drive levels, outputs from their settled levels in
the same transient.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from nac130.signoff.ngspice import model_lib_line

from .cellinfo import Arc, CellInfo
from .config import DELAY_TH, SLEW_HI, SLEW_LO, Corner, Tables

NS, PF = 1e-9, 1e-12


@dataclass(frozen=True)
class Levels:
    vdd: float        # V
    lo: float         # V, logic 0 at an input
    hi: float         # V, logic 1 at an input
    rfn: float        # V
    rfp: float        # V


def node(port: str, ci: CellInfo) -> str:
    """Bench node of a .subckt port."""
    fixed = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "RFN": "rfn", "RFP": "rfp"}
    return fixed.get(port, port.lower())


def _pulse(v1: float, v2: float, td: float, tr: float, pw: float) -> str:
    """Pulse vector (V, s) from ns arguments; period 1 s (one pulse per run)."""
    return f"[ {v1:.6g} {v2:.6g} {td * NS:.6g} {tr * NS:.6g} {tr * NS:.6g} {pw * NS:.6g} 1 ]"


def groups(ci: CellInfo) -> list[tuple[str, tuple, list[Arc]]]:
    """Arcs grouped by (related pin, side levels): one transient serves a group."""
    out: dict = {}
    for a in ci.arcs:
        out.setdefault((a.related, a.side), []).append(a)
    for p, side in ci.cap_only:       # no arc: the transient only measures the input charge
        out.setdefault((p, side), [])
    return [(k[0], k[1], v) for k, v in out.items()]


def states(ci: CellInfo) -> list[dict[str, int]]:
    """Every combination of the free inputs (one `op` each)."""
    return [dict(zip(ci.free, c)) for c in itertools.product((0, 1), repeat=len(ci.free))]


def _drive(ci: CellInfo, lv: Levels, levels: dict[str, int], moving: str | None,
           td: float, tr: str, pw: float | str) -> list[str]:
    """`alter` lines setting every input source: `moving` pulses, the rest hold."""
    lines = []
    for p in ci.free:
        for pin, inv in ((p, False), *(((ci.complement[p], True),) if p in ci.complement else ())):
            if p == moving:
                a, b = (lv.hi, lv.lo) if inv else (lv.lo, lv.hi)
                vec = f"[ {a:.6g} {b:.6g} {td * NS:.6g} $&{tr} $&{tr} $&{pw} 1 ]"
            else:
                v = levels[p] ^ inv
                vec = _pulse(lv.hi if v else lv.lo, lv.hi if v else lv.lo, td, 0.01, 1.0)
            lines.append(f"alter @v_{pin.lower()}[pulse] = {vec}")
    return lines


def timing(tb: Tables, slew_max: float) -> tuple[float, float, float, float]:
    """(td, pw, t_fall_start, tstop) in ns for the longest ramp of the table."""
    tr_max = slew_max / (SLEW_HI - SLEW_LO)
    td, pw = tb.t_edge, tb.t_settle
    tf0 = td + tr_max + pw
    return td, pw, tf0, tf0 + tr_max + pw


def deck(ci: CellInfo, netlist: str, ports: list[str], corner: Corner, tb: Tables,
         lv: Levels) -> str:
    """The whole deck text for `ci` at `corner`."""
    lines = [f"* charlib: {ci.name} at {corner.name}", model_lib_line(corner.process),
             f".include {netlist}", f".temp {corner.temp}", ".option savecurrents=0",
             f"vdd vpwr 0 {lv.vdd}", f"vrfn rfn 0 {lv.rfn}", f"vrfp rfp 0 {lv.rfp}"]
    for p in ci.inputs:
        lines.append(f"v_{p.lower()} {p.lower()} 0 pulse({lv.lo} {lv.lo} 0 1n 1n 1n 10n)")
    lines.append(f"xdut {' '.join(node(p, ci) for p in ports)} {ci.name}")
    for o in ci.outputs:
        lines.append(f"c_{o.lower()} {o.lower()} 0 {tb.loads[0] * PF:.6g}")
    ctl = [".control", "set noaskquit"]
    # static supply current per input state
    for k, st in enumerate(states(ci)):
        ctl += _drive(ci, lv, st, None, 1.0, "0", 1.0)  # no source moves
        ctl += ["op", "let istat = -vdd#branch", f'echo "MEAS istat {k} 0 $&istat"', "destroy all"]
    td, pw, tf0, tstop = timing(tb, max(tb.slews))
    ctl += ["compose slews values " + " ".join(f"{s * NS / (SLEW_HI - SLEW_LO):.6g}" for s in tb.slews),
            "compose loads values " + " ".join(f"{c * PF:.6g}" for c in tb.loads)]
    n_idx = " ".join(str(i) for i in range(len(tb.slews)))
    c_idx = " ".join(str(j) for j in range(len(tb.loads)))
    for g, (rel, side, arcs) in enumerate(groups(ci)):
        ctl += [f"foreach i {n_idx}", f"  foreach j {c_idx}", "    let tr = slews[$i]",
                "    let cl = loads[$j]"]
        ctl += [f"    alter c_{o.lower()} = cl" for o in ci.outputs]
        # the falling edge starts at tf0 whatever the ramp: pw = tf0 - td - tr
        ctl += [f"    let pw = {(tf0 - td) * NS:.6g} - tr"]
        ctl += ["    " + s for s in _drive(ci, lv, dict(side), rel, td, "tr", "pw")]
        ctl += [f"    tran {tb.tstep * NS:.6g} {tstop * NS:.6g}"]
        ctl += ["    " + s for s in _measures(ci, lv, g, rel, arcs, td, tf0, tstop)]
        ctl += ["    destroy all", "  end", "end"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _measures(ci: CellInfo, lv: Levels, g: int, rel: str, arcs: list[Arc],
              td: float, tf0: float, tstop: float) -> list[str]:
    """Delay, transition, input charge and supply charge of one transient."""
    out = []
    vin_mid = lv.lo + DELAY_TH * (lv.hi - lv.lo)
    t_a, t_b = (td - 0.05) * NS, (tf0 - 0.05) * NS
    r = rel.lower()
    edges = (("rise", td * NS, "r"), ("fall", tf0 * NS, "f"))
    for a in arcs:
        o = a.output.lower()
        out += [f"meas tran {o}_a find v({o}) at={t_a:.6g}", f"meas tran {o}_b find v({o}) at={t_b:.6g}",
                f"let {o}_lo = min({o}_a, {o}_b)", f"let {o}_sw = abs({o}_a - {o}_b)",
                f"let {o}_mid = {o}_lo + {DELAY_TH} * {o}_sw",
                f"let {o}_l = {o}_lo + {SLEW_LO} * {o}_sw", f"let {o}_h = {o}_lo + {SLEW_HI} * {o}_sw",
                f'echo "MEAS g{g}_{o}_swing $i $j $&{o}_sw"']
        for in_dir, t0, tag in edges:
            up = (in_dir == "rise") == (a.sense == "positive_unate")
            od = "rise" if up else "fall"
            first, second = (f"{o}_l", f"{o}_h") if up else (f"{o}_h", f"{o}_l")
            name = f"g{g}_{o}_{tag}"
            out += [f"meas tran {name}_d trig v({r}) val={vin_mid:.6g} {in_dir}=1 td={t0:.6g} "
                    f"targ v({o}) val=$&{o}_mid {od}=1 td={t0:.6g}",
                    f"meas tran {name}_t trig v({o}) val=$&{first} {od}=1 td={t0:.6g} "
                    f"targ v({o}) val=$&{second} {od}=1 td={t0:.6g}",
                    f'echo "MEAS {name}_delay $i $j $&{name}_d"',
                    f'echo "MEAS {name}_trans $i $j $&{name}_t"']
    # charge into each input source and from the supply, per edge window
    pins = [rel] + ([ci.complement[rel]] if rel in ci.complement else [])
    for tag, w0, w1 in (("r", td, tf0), ("f", tf0, tstop)):
        for p in pins:
            out += [f"meas tran q_{p.lower()}_{tag} integ i(v_{p.lower()}) from={w0 * NS:.6g} to={w1 * NS:.6g}",
                    f'echo "MEAS g{g}_qin_{p}_{tag} $i $j $&q_{p.lower()}_{tag}"']
        out += [f"meas tran qdd_{tag} integ i(vdd) from={w0 * NS:.6g} to={w1 * NS:.6g}",
                f'echo "MEAS g{g}_qdd_{tag} $i $j $&qdd_{tag}"']
    out.append(f'echo "MEAS g{g}_window $i $j {(tf0 - td) * NS:.6g}"')
    out.append(f'echo "MEAS g{g}_window2 $i $j {(tstop - tf0) * NS:.6g}"')
    return out
