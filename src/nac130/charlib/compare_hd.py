"""Compare our logic cells with their nearest sky130_fd_sc_hd cell at drive 1.

    python -m nac130.charlib.compare_hd [--out reports/compare_hd.md] [--slew 0.1] [--load 0.005]

Per mapped pair: area (Liberty `area`; ours = LEF SIZE), delay interpolated
from both tt Liberty files at one stated input slew and load, static power
(`cell_leakage_power`), the peak-to-peak supply current and the dynamic
supply energy per output transition (edge windows, static part subtracted) in one ngspice
transient of both cells side by side (ours: Magic parasitic-extracted
netlist; hd: the kit's SPICE netlist), each driven through one rising and one
falling edge at the same slew into the same load.  The stimulus is derived
from each library's own logic: ours pulses the related pin of its first arc
(truth table of the Verilog model) with the other inputs at that arc's
sensitising side state, complements driven opposite; hd pulses the same-named
input if its Liberty `function` is sensitive to it (else the first sensitive
one) with the other inputs at the first state that makes the output follow it.
The transient fails unless each cell's output moves by at least half its
swing on both edges.  The kit's files are read at run time from $PDK_ROOT,
never copied into the repository.  A new cell needs only an entry in HD_MATCH.
"""
from __future__ import annotations

import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from nac130 import cells as _cells
from nac130 import template as _template
from nac130.signoff import bias_point, ngspice
from nac130.signoff.tools import ToolError, exit_unless_kit, kit_dir

from nac130.output import write_or_fail

from . import CharError, libparse, netlists
from .cellinfo import info
from .config import CORNERS, SLEW_HI, SLEW_LO
from .run import levels

# our cell -> nearest sky130_fd_sc_hd cell at drive 1
HD_MATCH: dict[str, str] = {
    "nac130_inv_1": "sky130_fd_sc_hd__inv_1",
    "nac130_buf_1": "sky130_fd_sc_hd__buf_1",
    "nac130_mcml_buf_1": "sky130_fd_sc_hd__buf_1",
    "nac130_tiehi_1": "sky130_fd_sc_hd__conb_1",
    "nac130_tielo_1": "sky130_fd_sc_hd__conb_1",
    "nac130_mcml_mux2_1": "sky130_fd_sc_hd__mux2_1",
    "nac130_mcml_xor2_1": "sky130_fd_sc_hd__xor2_1",
}
HD_DIR = ("libs.ref", "sky130_fd_sc_hd")       # below the kit's folder (nac130.signoff.tools.kit_dir)
T_RISE, T_FALL, T_STOP = 1.0, 11.0, 20.0    # ns
T_SETTLE = 0.1                                # ns before each edge / the end: output sampled
MIN_TOGGLE = 0.5                              # output must move >= this x its swing on each edge


@dataclass
class Figures:
    area: float                    # um^2
    rise: float | None             # ns, cell_rise of the first arc at the stated point
    fall: float | None             # ns
    leakage: float                 # nW
    arc: str = ""
    ipp: float | None = None       # uA, peak-to-peak supply current
    e_rise: float | None = None    # fJ, dynamic supply energy of the output-rising transition
    e_fall: float | None = None    # fJ, dynamic supply energy of the output-falling transition


def _kit(*parts: str) -> Path:
    """A path in the kit's sky130_fd_sc_hd; ToolError when PDK_ROOT / PDK name no kit."""
    return kit_dir().joinpath(*HD_DIR, *parts)


def liberty_figures(cell: libparse.Group, slew: float, load: float) -> Figures:
    """Area, leakage and the first timing arc's delays at (slew ns, load pF)."""
    f = Figures(float(cell.attrs["area"]), None, None, float(cell.attrs.get("cell_leakage_power", 0)))
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            f.rise = libparse.lookup(t.one("cell_rise"), slew, load)
            f.fall = libparse.lookup(t.one("cell_fall"), slew, load)
            f.arc = f"{t.attrs['related_pin']}->{pin.args[0]}"
            return f
    return f


def _hd_cell(text: str, name: str) -> libparse.Group:
    return libparse.parse(libparse.cell_text(text, name))


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise CharError(f"no .subckt {name} in the kit's SPICE netlist")
    return m.group(0)


def _lib_function(expr: str, val: dict[str, int]) -> int:
    """Value of a Liberty `function` (! ' & * space | + ^ and parentheses) at `val`."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]", expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise CharError(f"cannot parse Liberty function {expr!r}")
    pos = 0

    def peek() -> str | None:
        return toks[pos] if pos < len(toks) else None

    def take() -> str:
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom() -> int:
        t = take()
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise CharError(f"unbalanced Liberty function {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t in val:
            v = val[t]
        else:
            raise CharError(f"Liberty function {expr!r}: unknown pin {t}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx() -> int:     # '&', '*' or juxtaposition
        v = atom()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def xorx() -> int:
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx() -> int:
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise CharError(f"cannot parse Liberty function {expr!r}")
    return v


def hd_stimulus(cell: libparse.Group, prefer: str | None = None, prefer_side: dict[str, int] | None = None
                ) -> tuple[str, str, dict[str, int], bool]:
    """(pulsed input, output, other inputs' levels, output rises with the input) from the
    Liberty `function` of the cell's first output: the pin `prefer` if the output is
    sensitive to it, else the first input that is; the side state `prefer_side` (on the
    pins it names) if it sensitises that pin, else the first one that does."""
    prefer_side = prefer_side or {}
    ins = [p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    outs = [p for p in cell.find("pin") if p.attrs.get("direction") == "output" and "function" in p.attrs]
    if not ins or not outs:
        raise CharError(f"{cell.args[0]}: no input or no output with a function")
    out, fn = outs[0].args[0], outs[0].attrs["function"]
    for p in sorted(ins, key=lambda q: q != prefer):
        others = [q for q in ins if q != p]
        combos = sorted(itertools.product((0, 1), repeat=len(others)),
                        key=lambda c: any(q in prefer_side and prefer_side[q] != v for q, v in zip(others, c)))
        for combo in combos:
            side = dict(zip(others, combo))
            lo, hi = _lib_function(fn, {**side, p: 0}), _lib_function(fn, {**side, p: 1})
            if lo != hi:
                return p, out, side, bool(hi)
    raise CharError(f"{cell.args[0]}: output {out} = {fn} is sensitive to no input")


def _state(side) -> str:
    return ", ".join(f"{q}={v}" for q, v in side) or "-"


def _pwl(lo: float, hi: float, ramp: float, rising_first: bool) -> str:
    a, b = (lo, hi) if rising_first else (hi, lo)
    pts = [(0, a), (T_RISE, a), (T_RISE + ramp, b), (T_FALL, b), (T_FALL + ramp, a)]
    return "pwl(" + " ".join(f"{t}n {v:.6g}" for t, v in pts) + ")"


def _instance(k: int, sub: str, ports: list[str], drive: dict[str, str], outputs: list[str],
              load: float, vdd: float) -> list[str]:
    """Lines for one cell under test with its own supply `vdd<k>` (current probe)."""
    node = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{k}", "VPB": f"vdd{k}", "RFN": "rfn", "RFP": "rfp"}
    lines = [f"vdd{k} vdd{k} 0 {vdd}"]
    conn = []
    for p in ports:
        if p in node:
            conn.append(node[p])
        else:
            conn.append(f"n{k}_{p.lower()}")
            if p in drive:
                lines.append(f"v{k}_{p.lower()} n{k}_{p.lower()} 0 {drive[p]}")
            elif p in outputs:
                lines.append(f"c{k}_{p.lower()} n{k}_{p.lower()} 0 {load}p")
    return lines + [f"x{k} {' '.join(conn)} {sub}"]


@dataclass
class Probe:
    """One cell in the supply-current transient: how it was driven, what must toggle."""
    name: str
    pin: str                       # pulsed input
    out: str                       # output that must follow it
    side: str                      # other inputs' levels, text
    rises: bool                    # output rises on the input's rising edge
    swing: float                   # V, expected output swing
    v: tuple[float, ...] = ()      # V, output before the rise, after it, after the fall
    e_in: tuple[float, ...] = ()   # fJ, dynamic energy on the input's rising edge, falling edge
    static: tuple[float, ...] = () # fJ, static part subtracted on those two edges
    isettled: tuple[float, ...] = ()  # uA, settled supply current before the rise, after it, after the fall

    @property
    def e_out(self) -> tuple[float, float]:
        """fJ, (output-rising, output-falling) transition."""
        return self.e_in if self.rises else (self.e_in[1], self.e_in[0])


# energy windows: from each input edge to the next edge / the end of the transient
EDGES = (("r", T_RISE, T_FALL), ("f", T_FALL, T_STOP))


def energy_measures(k: int) -> tuple[list[str], list[str]]:
    """ngspice `meas` lines (on vector i<k>, the VDD current) and their names: the charge
    drawn in each edge's window and the settled current T_SETTLE before the edge."""
    lines, names = [], []
    for e, t0, t1 in EDGES:
        lines += [f"meas tran q{e}{k} integ i{k} from={t0}n to={t1}n",
                  f"meas tran i{e}{k} find i{k} at={t0 - T_SETTLE}n"]
        names += [f"q{e}{k}", f"i{e}{k}"]
    lines.append(f"meas tran iend{k} find i{k} at={T_STOP - T_SETTLE}n")
    return lines, names + [f"iend{k}"]


def edge_energies(measures: dict[str, float], k: int, vdd: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """((dynamic, static) fJ on the input's rising edge, same on its falling edge) of cell k:
    VDD x (integral of i over the window - i before the edge x window length).
    CharError if a measure is missing or not finite."""
    out = []
    for e, t0, t1 in EDGES:
        vals = []
        for m in (f"q{e}{k}", f"i{e}{k}"):
            v = measures.get(m)
            if v is None or v != v or v in (float("inf"), float("-inf")):
                raise CharError(f"energy measure {m} missing or not finite ({v!r})")
            vals.append(v)
        q, i0 = vals
        static = vdd * i0 * (t1 - t0) * 1e-9 * 1e15
        out.append((vdd * q * 1e15 - static, static))
    return out[0], out[1]


def supply_currents(pairs: list[tuple[str, str]], hd_text: str, hd_spice: str, slew: float,
                    load: float, work: Path) -> tuple[dict[str, float], list[Probe]]:
    """Peak-to-peak supply current (uA) of every cell, one transient for all, and
    how each was driven.  CharError if any cell's output did not toggle on both edges."""
    tpl = _template.default()
    corner = CORNERS["tt"]
    gds = netlists.library_gds(work / "nac130.gds")
    ramp = slew / (SLEW_HI - SLEW_LO)
    lines = ["* compare_hd: supply current of ours and hd side by side", ngspice.model_lib_line("tt"),
             f".temp {corner.temp}", *(f"v{n} {n} 0 {v}" for n, v in
                                       zip(("rfn", "rfp"), bias_point.row_bias("tt")))]
    subs, body, probes = [], [], []
    for ours, hd in pairs:
        ci = info(_cells.get(ours))
        if not ci.arcs:
            continue
        arc = ci.arcs[0]       # from the Verilog truth table; side = its sensitising state
        netlist, ports = netlists.extracted(gds, ours, work / "pex" / ours)
        lv = levels(ci.family, corner, tpl)
        level = {**dict(arc.side), arc.related: None}
        drive = {}
        for p, v in level.items():
            c = ci.complement.get(p)
            if v is None:
                drive[p] = _pwl(lv.lo, lv.hi, ramp, rising_first=True)
                if c:
                    drive[c] = _pwl(lv.lo, lv.hi, ramp, rising_first=False)
            else:
                drive[p] = f"{lv.hi if v else lv.lo}"
                if c:
                    drive[c] = f"{lv.lo if v else lv.hi}"
        missing = [p for p in ci.inputs if p not in drive]
        if missing:
            raise CharError(f"{ours}: inputs {', '.join(missing)} not driven by the stimulus")
        lines.append(f".include {netlist}")
        body += _instance(len(probes), ours, ports, drive, ci.outputs, load, corner.vdd)
        probes.append(Probe(ours, arc.related, arc.output, _state(arc.side), arc.sense == "positive_unate",
                            lv.hi - lv.lo))
        sub = _subckt(hd_spice, hd)
        if sub not in subs:
            subs.append(sub)
        hports = sub.split("\n", 1)[0].split()[2:]
        hcell = _hd_cell(hd_text, hd)
        pin, out, side, rises = hd_stimulus(hcell, arc.related, dict(arc.side))
        hdrive = {pin: _pwl(0.0, corner.vdd, ramp, True), **{q: f"{corner.vdd if v else 0.0}" for q, v in side.items()}}
        houts = [p.args[0] for p in hcell.find("pin") if p.attrs.get("direction") == "output"]
        body += _instance(len(probes), hd, hports, hdrive, houts, load, corner.vdd)
        probes.append(Probe(f"{ours}|{hd}", pin, out, _state(side.items()), rises, corner.vdd))
    ctl = [".control", f"tran 2p {T_STOP}n", "run"]
    expect = []
    for k, pr in enumerate(probes):
        o = f"v(n{k}_{pr.out.lower()})"
        ctl += [f"let i{k} = -i(vdd{k})", f"meas tran imax{k} max i{k} from={T_RISE - 0.5}n to={T_STOP}n",
                f"meas tran imin{k} min i{k} from={T_RISE - 0.5}n to={T_STOP}n",
                f"meas tran va{k} find {o} at={T_RISE - T_SETTLE}n",
                f"meas tran vb{k} find {o} at={T_FALL - T_SETTLE}n",
                f"meas tran vc{k} find {o} at={T_STOP - T_SETTLE}n"]
        elines, enames = energy_measures(k)
        ctl += elines
        expect += [f"{m}{k}" for m in ("imax", "imin", "va", "vb", "vc")] + enames
    text = "\n".join(lines + subs + body + ctl + ["quit", ".endc", ".end"]) + "\n"
    r = ngspice.run(text, (work / "sim").resolve(), "supply", expect=expect)
    if not r.ok:
        raise CharError(f"supply-current bench failed: {r.message} (log {r.log})")
    bad = []
    for k, pr in enumerate(probes):
        va, vb, vc = pr.v = tuple(r.measures[f"{m}{k}"] for m in ("va", "vb", "vc"))
        sign = 1 if pr.rises else -1
        need = MIN_TOGGLE * pr.swing
        if sign * (vb - va) < need or sign * (vb - vc) < need:
            bad.append(f"{pr.name} {pr.pin}->{pr.out} ({pr.side}): {va:.3g}/{vb:.3g}/{vc:.3g} V "
                       f"before/after rise/after fall, need {'+' if pr.rises else '-'}{need:.3g} V")
    if bad:
        raise CharError(f"output did not toggle (log {r.log}): " + "; ".join(bad))
    for k, pr in enumerate(probes):
        (er, sr), (ef, sf) = edge_energies({m.lower(): v for m, v in r.measures.items()}, k, corner.vdd)
        pr.e_in, pr.static = (er, ef), (sr, sf)
        pr.isettled = tuple(r.measures[f"{m}{k}"] * 1e6 for m in ("ir", "if", "iend"))
    return ({pr.name: (r.measures[f"imax{k}"] - r.measures[f"imin{k}"]) * 1e6 for k, pr in enumerate(probes)},
            probes)


def _fmt(v: float | None, d: int = 4) -> str:
    return "n/a" if v is None else f"{v:.{d}g}"


def report(ours_lib: Path, hd_lib: Path, hd_spice: Path, slew: float, load: float,
           work: Path) -> str:
    """The markdown report text."""
    ours = libparse.read(ours_lib)
    try:
        hd_text = hd_lib.read_text()
        spice = hd_spice.read_text()
    except OSError as e:
        raise CharError(f"{e.filename}: cannot read ({e.strerror})") from None
    pairs = [(o, h) for o, h in HD_MATCH.items() if o in _cells.ALL]
    ipp, probes = supply_currents(pairs, hd_text, spice, slew, load, work)
    rows = []
    for o, h in pairs:
        fo = liberty_figures(ours.one("cell", o), slew, load)
        fh = liberty_figures(_hd_cell(hd_text, h), slew, load)
        fo.ipp, fh.ipp = ipp.get(o), ipp.get(f"{o}|{h}")
        for f, name in ((fo, o), (fh, f"{o}|{h}")):
            pr = next((p for p in probes if p.name == name), None)
            if pr is not None:
                f.e_rise, f.e_fall = pr.e_out
        rows.append(f"| {o} | {h} | {fo.area:.4g} / {fh.area:.4g} | {fo.arc or 'none'} / {fh.arc or 'none'} | "
                    f"{_fmt(fo.rise)} / {_fmt(fh.rise)} | {_fmt(fo.fall)} / {_fmt(fh.fall)} | "
                    f"{_fmt(fo.leakage)} / {_fmt(fh.leakage)} | {_fmt(fo.ipp, 3)} / {_fmt(fh.ipp, 3)} | "
                    f"{_fmt(fo.e_rise)} / {_fmt(fh.e_rise)} | {_fmt(fo.e_fall)} / {_fmt(fh.e_fall)} |")
    unmapped = [s.name for s in _cells.logic() if s.name not in HD_MATCH]
    c = CORNERS["tt"]
    return "\n".join([
        "# nac130 vs sky130_fd_sc_hd (drive 1), tt",
        "",
        "Generated by `python -m nac130.charlib.compare_hd` (`make compare-hd`); numbers only from runs.",
        "Each cell: ours / hd.",
        "",
        "| ours | hd | area um^2 | arc | cell_rise ns | cell_fall ns | static power nW | supply I p-p uA | "
        "E dyn out rise fJ | E dyn out fall fJ |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "How each number was obtained:",
        "",
        f"- **area**: Liberty `area` (ours: {ours_lib.relative_to(_template.REPO) if ours_lib.is_relative_to(_template.REPO) else ours_lib}, "
        "= LEF SIZE width x height; hd: the kit's "
        f"`{hd_lib.name}`, read at run time).",
        f"- **delay**: the first timing arc of each cell, bilinear interpolation of `cell_rise` / `cell_fall` "
        f"at input slew {slew} ns and load {load} pF in both tt Liberty files "
        f"({c.vdd} V, {c.temp:g} C). Ours: extracted-netlist ngspice tables of `python -m nac130.charlib`; "
        "MCML at 50 % of each signal's own swing (0.40 V input swing). Ties have no arc.",
        "- **static power**: `cell_leakage_power` of both Liberty files (ours: mean over input states from "
        "`op`; MCML: the constant tail current x VDD).",
        f"- **supply current p-p**: one ngspice tt transient holding both cells, each on its own VDD source; "
        f"input ramps ({slew} ns 20-80 %) up at {T_RISE} ns and down at {T_FALL} ns, {load} pF on every "
        f"output; max - min of the VDD current from {T_RISE - 0.5} to {T_STOP} ns. Ours: Magic "
        "parasitic-extracted netlist (MCML inputs driven differentially at VDD-0.40/VDD, bias from the bias cells' DC point); "
        "hd: the kit's `sky130_fd_sc_hd.spice` subcircuit, inputs driven 0/VDD. "
        "Ties have no input (n/a).",
        f"- **dynamic energy per output transition** (same transient, no extra run): for each input edge, "
        f"VDD x the integral of the VDD current (ngspice `meas integ`) over a window from the edge to the "
        f"next edge or the end ({T_RISE} to {T_FALL} ns after the rising input edge, {T_FALL} to {T_STOP} ns "
        f"after the falling one), minus the static part VDD x (current {T_SETTLE} ns before the edge) x window "
        "length. Reported by the output's direction (rise = the edge on which the output rises, see "
        "in phase / inverted below), in fJ, not averaged; a missing or non-finite measure fails the bench. "
        "It includes the charge into the load and the cell's internal and short-circuit charge drawn from "
        "VDD (CMOS: the load is charged from VDD on the output rise only). For MCML the static part "
        "subtracted (below) is the tail current over the whole window and dwarfs the dynamic part, which "
        "is the small difference left; a small or negative value there is the result, not a rounding to "
        "zero. The baseline is the current before the edge, so if the settled current differs between the "
        "two output states (last column below) that difference x window x VDD is part of the figure. "
        "Negative values mean charge returned to VDD (e.g. the input edge coupling through gate "
        "capacitance to the VDD-tied source/body exceeds what the cell draws).",
        "- **stimulus** (which input is pulsed, with the others held so that the output follows it): "
        "ours: the related pin of the cell's first arc and that arc's side state, both from the truth "
        "table of the Verilog model (`nac130.verilog.truth_table`), every declared pair (`spec.pairs`) "
        "driven complementary; hd: from the Liberty `function` of the output, the same-named input if "
        "the output is sensitive to it (else the first that is), the other inputs at ours' side state "
        "where it sensitises, else at the first sensitising state. The bench fails unless each output, sampled "
        f"{T_SETTLE} ns before each edge and before the end, moves by >= {MIN_TOGGLE:g} x its swing "
        "(MCML: input swing; CMOS: VDD) in the expected direction on both edges:",
        "",
        "| cell | pulsed -> output | other inputs | output before / after rise / after fall V "
        "| static part subtracted, input rise / fall edge fJ | settled VDD current before / after rise / after fall uA |",
        "|---|---|---|---|---|---|",
        *[f"| {pr.name.replace('|', ' / ')} | {pr.pin} -> {pr.out} ({'in phase' if pr.rises else 'inverted'}) "
          f"| {pr.side} | {' / '.join(f'{v:.3g}' for v in pr.v)} "
          f"| {' / '.join(f'{v:.4g}' for v in pr.static)} "
          f"| {' / '.join(f'{v:.6g}' for v in pr.isettled)} |" for pr in probes],
        *([f"- Logic cells without an hd match (add to HD_MATCH): {', '.join(unmapped)}."] if unmapped else []),
        ""])


def main(argv: list[str] | None = None) -> int:
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    exit_unless_kit("compare_hd")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=_template.REPO / "reports" / "compare_hd.md")
    ap.add_argument("--ours", type=Path, default=_template.REPO / "lib" / "nac130_tt.lib")
    ap.add_argument("--hd-lib", type=Path, default=None, help="default: $PDK_ROOT kit tt_025C_1v80 Liberty")
    ap.add_argument("--hd-spice", type=Path, default=None, help="default: $PDK_ROOT kit SPICE netlist")
    ap.add_argument("--slew", type=float, default=0.1, help="ns, 20-80 %%")
    ap.add_argument("--load", type=float, default=0.005, help="pF")
    ap.add_argument("--build", type=Path, default=_template.REPO / "build" / "compare_hd")
    a = ap.parse_args(argv)
    try:
        hd_lib = a.hd_lib or _kit("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
        hd_spice = a.hd_spice or _kit("spice", "sky130_fd_sc_hd.spice")
        for f in (a.ours, hd_lib, hd_spice):
            if not f.is_file():
                raise CharError(f"{f}: no such file")
    except (CharError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return write_or_fail(a.out, lambda: report(a.ours.resolve(), hd_lib, hd_spice, a.slew, a.load,
                                               a.build.resolve()), (CharError, ToolError))


if __name__ == "__main__":
    sys.exit(main())
