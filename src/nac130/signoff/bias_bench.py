"""DC benches of the bias cells on extracted netlists (thesis 5.3, 5.4).

RFN (current mirror): IREF into the cell, its RFN on a library MCML buffer
with A held high; the buffer's supply current is its tail current, which
must stay within [bias_cells] match_tol of IREF for every IREF and supply.
RFP comes from the RFP cell as in a row (an ideal fixed RFP would let the
output fall by I x R at 20 uA and starve the tail of headroom).

RFP (replica bias): the RFN cell sets the tail current (IREF), the RFP cell
with VREF = VDD - swing_target sets RFP for a buffer in both input states;
the buffer's swing must stay within [bias_cells] swing_band of the target.
Other MCML gates on the same bias are measured and reported (the replica
models the buffer; thesis 5.3b-e show how other gates drift), not judged.

One deck per cell and corner; every (supply, IREF) point is its own copy of
the circuit in the same deck, solved by one operating point.
"""
from __future__ import annotations

from dataclasses import dataclass

from .figures import Fails, note
from .ngspice import model_lib_line

GATE = "nac130_mcml_buf_1"
# gates whose swing the RFP test judges (those shipped): one level (buffer),
# two (MUX2, XOR2) and three (XOR3, the replica's model)
SWING_GATES = (GATE, "nac130_mcml_mux2_1", "nac130_mcml_xor2_1", "nac130_mcml_xor3_1")


@dataclass(frozen=True)
class Point:
    vdd: float
    iref: float

    @property
    def tag(self) -> str:
        return f"v{round(self.vdd * 100)}_i{round(self.iref * 1e7)}"

    @property
    def name(self) -> str:
        """The point as the unmet list names it."""
        return f"VDD {self.vdd} V IREF {self.iref * 1e6:.0f} uA"


def _inst(name: str, cell: str, ports: list[str], nodes: dict[str, str]) -> str:
    """An instance whose port order follows the extracted .subckt line."""
    return f"{name} {' '.join(nodes.get(p, f'nc_{name}_{p.lower()}') for p in ports)} {cell}"


def _gate(tag: str, cell: str, ports: list[str], inputs, pairs, vdd: str, high: bool,
          rfn: str, rfp: str, vlo: str) -> tuple[list[str], str]:
    """A gate with every true input at `high` (complements opposite), its
    supply through an ammeter; returns the lines and its output-node prefix."""
    n = {"VGND": "0", "VNB": "0", "VPB": vdd, "VPWR": f"{tag}_sup", "RFN": rfn, "RFP": rfp}
    for t, c in pairs:
        if t in inputs:
            n[t], n[c] = (vdd, vlo) if high else (vlo, vdd)
    for t, c in pairs:
        if t not in inputs:
            n[t], n[c] = f"{tag}_{t.lower()}", f"{tag}_{c.lower()}"
    return [f"vam_{tag} {vdd} {tag}_sup 0", _inst(f"x{tag}", cell, ports, n)], tag


def row_deck(corner: str, cells: dict, points: list[Point], swing: float, temp: float,
             gates: list[str]) -> tuple[str, list[str]]:
    """A row's bias per point: IREF into the RFN cell, the RFP cell with
    VREF = VDD - swing, and every gate in `gates` in both input states.
    cells: name -> (netlist, ports, inputs, pairs)."""
    L = [f"* MCML row bias at {corner}: RFN mirror + RFP replica bias + gates",
         model_lib_line(corner), *[f".include {c[0]}" for c in cells.values()], f".temp {temp}"]
    ms, names = [], []
    for p in points:
        t, vdd, rfn, rfp = p.tag, f"vdd_{p.tag}", f"rfn_{p.tag}", f"rfp_{p.tag}"
        pw = {"VGND": "0", "VNB": "0", "VPB": vdd, "VPWR": vdd}
        L += [f"v{t} {vdd} 0 {p.vdd}", f"vref_{t} vref_{t} 0 {p.vdd - swing}",
              f"i{t} {vdd} {rfn} {p.iref}",
              _inst(f"xn{t}", "nac130_mcml_rfn_1", cells["nac130_mcml_rfn_1"][1],
                    {**pw, "IREF": rfn, "RFN": rfn, "RFP": rfp}),
              _inst(f"xp{t}", "nac130_mcml_rfp_1", cells["nac130_mcml_rfp_1"][1],
                    {**pw, "VREF": f"vref_{t}", "RFN": rfn, "RFP": rfp})]
        ms += [f'echo "MEAS rfn_{t} $&v({rfn})"', f'echo "MEAS rfp_{t} $&v({rfp})"']
        names += [f"rfn_{t}", f"rfp_{t}"]
        for k, gname in enumerate(gates):
            g = cells[gname]
            outs = [pr for pr in g[3] if pr[0] not in g[2]]
            for high in (1, 0):
                lines, tag = _gate(f"g{k}{high}{t}", gname, g[1], g[2], g[3], vdd, bool(high),
                                   rfn, rfp, f"vref_{t}")
                L += lines
                z, zn = (f"{tag}_{x.lower()}" for x in outs[0])
                ms += [f"let sw_{tag} = abs(v({z}) - v({zn}))", f'echo "MEAS swing_{k}{high}_{t} $&sw_{tag}"',
                       f'echo "MEAS itail_{k}{high}_{t} $&i(vam_{tag})"']
                names += [f"swing_{k}{high}_{t}", f"itail_{k}{high}_{t}"]
    L += [".control", "op", *ms, "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", names


def points(tpl, supplies: bool) -> list[Point]:
    """Every IREF of [bias_cells] at nominal VDD, and with `supplies` also at
    the ends of the stated supply range."""
    b, vdd = tpl["bias_cells"], tpl.num("library", "vdd")
    vs = (b["supply_min"], vdd, b["supply_max"]) if supplies else (vdd,)
    return [Point(v, i) for v in vs for i in b["iref"]]


def _note_worst(fails: Fails | None, point: str, bad: list[tuple[float, float, str]]) -> list[str]:
    """Note `point` (figure.bias_dc) with the worst of its (deviation, value, text)
    misses, noted last; return the texts."""
    return [note(fails, "figure.bias_dc", point, v, text) for _, v, text in sorted(bad)]


def judge_rfn(measures: dict, pts: list[Point], tol: float, fails: Fails | None = None
              ) -> tuple[list[str], dict]:
    problems, figs = [], {}
    for p in pts:
        figs[f"rfn_{p.tag}"] = measures.get(f"rfn_{p.tag}")
        bad = []
        for h in (1, 0):             # the buffer's supply current is its tail current
            i = measures.get(f"itail_0{h}_{p.tag}")
            if i is None:
                problems.append(f"{p.tag}: no tail current")
                continue
            r = i / p.iref
            figs[f"ratio{h}_{p.tag}"] = r
            if abs(r - 1) > tol:
                bad.append((abs(r - 1), r, f"VDD {p.vdd} V, IREF {p.iref * 1e6:.0f} uA: tail {r:.3f} x IREF "
                                           f"(limit {tol:.0%})"))
        problems += _note_worst(fails, p.name, bad)
    return problems, figs


def judge_rfp(measures: dict, pts: list[Point], gates: list[str], target: float,
              band: float, fails: Fails | None = None) -> tuple[list[str], dict]:
    """Every gate in `gates`, both input states, within `band` of `target`."""
    problems, figs = [], {}
    for p in pts:
        figs[f"rfp_{p.tag}"] = measures.get(f"rfp_{p.tag}")
        for k, g in enumerate(gates):
            sw = [measures.get(f"swing_{k}{h}_{p.tag}") for h in (1, 0)]
            if None in sw:
                problems.append(f"{g} {p.tag}: swing not measured")
                continue
            figs[f"swing_{g}_{p.tag}"] = min(sw)
            figs[f"swingmax_{g}_{p.tag}"] = max(sw)
            bad = [(abs(v / target - 1), v, f"{g} VDD {p.vdd} V, IREF {p.iref * 1e6:.0f} uA: swing "
                                            f"{v:.3f} V, target {target} V +/- {band:.0%}")
                   for v in sw if abs(v / target - 1) > band]
            problems += _note_worst(fails, f"{g} {p.name}", bad)
    return problems, figs


def step_deck(corner: str, cells: dict, cload: float, iref: float, vdd: float, swing: float,
              temp: float, step: float = 0.02) -> tuple[str, list[str]]:
    """Loop stability of the RFP cell: power-up, then VREF stepped by `step`
    at 3 us, with `cload` (F) on RFP besides one buffer.  Measures RFP's
    peak-to-peak in the last 0.5 us before the step and before the end (a
    stable loop has settled: ~0)."""
    pw = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    vr = vdd - swing
    g = cells[GATE]
    L = [f"* RFP loop step at {corner}, {cload * 1e15:.0f} fF on RFP", model_lib_line(corner),
         *[f".include {c[0]}" for c in cells.values()], f".temp {temp}",
         f"vdd vdd 0 pwl(0 0 100n {vdd})", f"vref vref 0 pwl(0 0 100n {vr} 3u {vr} 3.001u {vr + step})",
         f"i1 vdd rfn {iref}",
         _inst("xn", "nac130_mcml_rfn_1", cells["nac130_mcml_rfn_1"][1], {**pw, "IREF": "rfn", "RFN": "rfn", "RFP": "rfp"}),
         _inst("xp", "nac130_mcml_rfp_1", cells["nac130_mcml_rfp_1"][1], {**pw, "VREF": "vref", "RFN": "rfn", "RFP": "rfp"}),
         _inst("xb", GATE, g[1], {**pw, "A": "vdd", "A_N": "vref", "Z": "z", "Z_N": "zn", "RFN": "rfn", "RFP": "rfp"}),
         f"crfp rfp 0 {cload:.4g}", ".tran 1n 6u", ".control", "run",
         "meas tran pp_pre pp v(rfp) from=2.5u to=3u", "meas tran pp_end pp v(rfp) from=5.5u to=6u",
         "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", ["pp_pre", "pp_end"]
