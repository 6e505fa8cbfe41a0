"""Compare our logic cells with their nearest sky130_fd_sc_hd cell at drive 1.

    python -m charlib.compare_hd [--out reports/compare_hd.md] [--slew 0.1] [--load 0.005]

Per mapped pair: area (Liberty `area`; ours = LEF SIZE), delay interpolated
from both tt Liberty files at one stated input slew and load, static power
(`cell_leakage_power`), and the peak-to-peak supply current in one ngspice
transient of both cells side by side (ours: Magic parasitic-extracted
netlist; hd: the kit's SPICE netlist), each driven through one rising and one
falling edge at the same slew into the same load.  The kit's files are read at
run time from $PDK_ROOT, never copied into the repository.  A new cell needs
only an entry in HD_MATCH.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from nac130 import cells as _cells
from nac130 import template as _template
from signoff import ngspice
from signoff.tools import ToolError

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
}
HD_DIR = ("sky130A", "libs.ref", "sky130_fd_sc_hd")
T_RISE, T_FALL, T_STOP = 1.0, 11.0, 20.0    # ns


@dataclass
class Figures:
    area: float                    # um^2
    rise: float | None             # ns, cell_rise of the first arc at the stated point
    fall: float | None             # ns
    leakage: float                 # nW
    arc: str = ""
    ipp: float | None = None       # uA, peak-to-peak supply current


def _kit(*parts: str) -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root).joinpath(*HD_DIR, *parts)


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


def supply_currents(pairs: list[tuple[str, str]], hd_spice: str, slew: float, load: float,
                    work: Path) -> dict[str, float]:
    """Peak-to-peak supply current (uA) of every cell, one transient for all."""
    tpl = _template.default()
    corner = CORNERS["tt"]
    gds = netlists.library_gds(work / "nac130.gds")
    ramp = slew / (SLEW_HI - SLEW_LO)
    lines = ["* compare_hd: supply current of ours and hd side by side", ngspice.model_lib_line("tt"),
             f".temp {corner.temp}", f"vrfn rfn 0 {tpl['mcml']['ideal_rfn']}",
             f"vrfp rfp 0 {tpl['mcml']['ideal_rfp']}"]
    subs, body, names = [], [], []
    for ours, hd in pairs:
        ci = info(_cells.get(ours))
        if not ci.free:
            continue
        netlist, ports = netlists.extracted(gds, ours, work / "pex" / ours)
        lv = levels(ci.family, corner, tpl)
        drive = {}
        for p in ci.inputs:
            first = p == ci.free[0]
            if first or ci.complement.get(ci.free[0]) == p:
                drive[p] = _pwl(lv.lo, lv.hi, ramp, rising_first=first)
            else:
                drive[p] = f"{lv.lo}"
        lines.append(f".include {netlist}")
        body += _instance(len(names), ours, ports, drive, ci.outputs, load, corner.vdd)
        names.append(ours)
        sub = _subckt(hd_spice, hd)
        if sub not in subs:
            subs.append(sub)
        hports = sub.split("\n", 1)[0].split()[2:]
        hin = [p for p in hports if p not in ("VGND", "VNB", "VPB", "VPWR")]
        hdrive = {hin[0]: _pwl(0.0, corner.vdd, ramp, True)} if hin else {}
        body += _instance(len(names), hd, hports, hdrive, hin[1:], load, corner.vdd)
        names.append(f"{ours}|{hd}")
    ctl = [".control", f"tran 2p {T_STOP}n", "run"]
    for k, n in enumerate(names):
        ctl += [f"let i{k} = -i(vdd{k})", f"meas tran imax{k} max i{k} from={T_RISE - 0.5}n to={T_STOP}n",
                f"meas tran imin{k} min i{k} from={T_RISE - 0.5}n to={T_STOP}n"]
    text = "\n".join(lines + subs + body + ctl + ["quit", ".endc", ".end"]) + "\n"
    expect = [f"imax{k}" for k in range(len(names))] + [f"imin{k}" for k in range(len(names))]
    r = ngspice.run(text, (work / "sim").resolve(), "supply", expect=expect)
    if not r.ok:
        raise CharError(f"supply-current bench failed: {r.message} (log {r.log})")
    return {n: (r.measures[f"imax{k}"] - r.measures[f"imin{k}"]) * 1e6 for k, n in enumerate(names)}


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
    ipp = supply_currents(pairs, spice, slew, load, work)
    rows = []
    for o, h in pairs:
        fo = liberty_figures(ours.one("cell", o), slew, load)
        fh = liberty_figures(_hd_cell(hd_text, h), slew, load)
        fo.ipp, fh.ipp = ipp.get(o), ipp.get(f"{o}|{h}")
        rows.append(f"| {o} | {h} | {fo.area:.4g} / {fh.area:.4g} | {fo.arc or 'none'} / {fh.arc or 'none'} | "
                    f"{_fmt(fo.rise)} / {_fmt(fh.rise)} | {_fmt(fo.fall)} / {_fmt(fh.fall)} | "
                    f"{_fmt(fo.leakage)} / {_fmt(fh.leakage)} | {_fmt(fo.ipp, 3)} / {_fmt(fh.ipp, 3)} |")
    unmapped = [s.name for s in _cells.logic() if s.name not in HD_MATCH]
    c = CORNERS["tt"]
    return "\n".join([
        "# nac130 vs sky130_fd_sc_hd (drive 1), tt",
        "",
        "Generated by `python -m charlib.compare_hd` (`make compare-hd`); numbers only from runs.",
        "Each cell: ours / hd.",
        "",
        "| ours | hd | area um^2 | arc | cell_rise ns | cell_fall ns | static power nW | supply I p-p uA |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "How each number was obtained:",
        "",
        f"- **area**: Liberty `area` (ours: {ours_lib.relative_to(_template.REPO) if ours_lib.is_relative_to(_template.REPO) else ours_lib}, "
        "= LEF SIZE width x height; hd: the kit's "
        f"`{hd_lib.name}`, read at run time).",
        f"- **delay**: the first timing arc of each cell, bilinear interpolation of `cell_rise` / `cell_fall` "
        f"at input slew {slew} ns and load {load} pF in both tt Liberty files "
        f"({c.vdd} V, {c.temp:g} C). Ours: extracted-netlist ngspice tables of `python -m charlib`; "
        "MCML at 50 % of each signal's own swing (0.40 V input swing). Ties have no arc.",
        "- **static power**: `cell_leakage_power` of both Liberty files (ours: mean over input states from "
        "`op`; MCML: the constant tail current x VDD).",
        f"- **supply current p-p**: one ngspice tt transient holding both cells, each on its own VDD source; "
        f"input ramps ({slew} ns 20-80 %) up at {T_RISE} ns and down at {T_FALL} ns, {load} pF on every "
        f"output; max - min of the VDD current from {T_RISE - 0.5} to {T_STOP} ns. Ours: Magic "
        "parasitic-extracted netlist (MCML inputs driven differentially at VDD-0.40/VDD, ideal bias); "
        "hd: the kit's `sky130_fd_sc_hd.spice` subcircuit, first input driven 0/VDD. "
        "Ties have no input (n/a).",
        *([f"- Logic cells without an hd match (add to HD_MATCH): {', '.join(unmapped)}."] if unmapped else []),
        ""])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=_template.REPO / "reports" / "compare_hd.md")
    ap.add_argument("--ours", type=Path, default=_template.REPO / "lib" / "nac130_tt.lib")
    ap.add_argument("--hd-lib", type=Path, default=None, help="default: $PDK_ROOT kit tt_025C_1v80 Liberty")
    ap.add_argument("--hd-spice", type=Path, default=None, help="default: $PDK_ROOT kit SPICE netlist")
    ap.add_argument("--slew", type=float, default=0.1, help="ns, 20-80 %%")
    ap.add_argument("--load", type=float, default=0.005, help="pF")
    ap.add_argument("--build", type=Path, default=_template.REPO / "build" / "compare_hd")
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    hd_lib = a.hd_lib or _kit("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    hd_spice = a.hd_spice or _kit("spice", "sky130_fd_sc_hd.spice")
    try:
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
