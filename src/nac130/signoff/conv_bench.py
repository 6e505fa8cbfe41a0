"""Transient bench of the CMOS <-> MCML converters between real library
cells, all parasitic-extracted (thesis 5.7):

    vin -> nac130_inv_1 -> c2m -> nac130_mcml_buf_1 -> m2c -> nac130_inv_1 -> 2 fF

The input steps through 0/1 so every stage switches both ways; each step is
sampled at its end and each converter's outputs are compared with what its
Verilog model (through iverilog) gives for the inputs it actually sees:
c2m differentially (|Z - Z_N| >= swing_min, right sign, high level within
swing_min of VDD), m2c and the last inverter at CMOS levels (20 % / 80 %).
Delays: c2m from its input's 50 % to its output pair's crossing, m2c from
its input pair's crossing to its output's 50 %, each rising and falling.
Bias: RFN / RFP at the bias cells' DC point (nac130.signoff.bias_point) (the bias cells are checked by their
own DC benches, nac130.signoff.bias_bench).
"""
from __future__ import annotations

from .benches import MCML_STEP
from .ngspice import model_lib_line

INV, BUF = "nac130_inv_1", "nac130_mcml_buf_1"
C2M, M2C = "nac130_mcml_c2m_1", "nac130_mcml_m2c_1"
CHAIN = (INV, C2M, BUF, M2C)
BITS = (0, 1, 0, 1, 0)          # vin per step: each stage rises and falls twice
EDGE = 50e-12


def _inst(name: str, cell: str, ports: list[str], nodes: dict[str, str]) -> str:
    return f"{name} {' '.join(nodes[p] for p in ports)} {cell}"


def deck(corner: str, nets: dict[str, tuple[str, list[str]]], vdd: float, rfn: float,
         rfp: float, temp: float) -> tuple[str, list[str]]:
    """nets: cell -> (extracted netlist, its port order)."""
    pw = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", "RFN": "rfn", "RFP": "rfp"}
    pts = []
    for k, b in enumerate(BITS):
        v = vdd * b
        pts += [f"{k * MCML_STEP + (EDGE if k else 0):.4g} {v}", f"{(k + 1) * MCML_STEP:.4g} {v}"]
    L = [f"* converters at {corner}: inv -> c2m -> mcml_buf -> m2c -> inv, extracted",
         model_lib_line(corner), *[f".include {n}" for n in dict.fromkeys(nets[c][0] for c in CHAIN)],
         f".temp {temp}", f"vdd vdd 0 {vdd}", f"vrfn rfn 0 {rfn}", f"vrfp rfp 0 {rfp}",
         f"vin vin 0 pwl({' '.join(pts)})",
         _inst("xi1", INV, nets[INV][1], {**pw, "A": "vin", "Y": "n1"}),
         _inst("xc", C2M, nets[C2M][1], {**pw, "A": "n1", "Z": "cz", "Z_N": "czn"}),
         _inst("xb", BUF, nets[BUF][1], {**pw, "A": "cz", "A_N": "czn", "Z": "bz", "Z_N": "bzn"}),
         _inst("xm", M2C, nets[M2C][1], {**pw, "A": "bz", "A_N": "bzn", "Z": "mz"}),
         _inst("xi2", INV, nets[INV][1], {**pw, "A": "mz", "Y": "y"}),
         "cy y 0 2f", "ec dc 0 cz czn 1", "eb db 0 bz bzn 1"]
    meas, names = [], []
    for k in range(len(BITS)):
        t = f"{(k + 0.95) * MCML_STEP:.4g}"
        for node in ("n1", "cz", "dc", "db", "mz", "y"):
            meas.append(f"meas tran s{k}_{node} find v({node}) at={t}")
            names.append(f"s{k}_{node}")
    half = vdd / 2
    for d in ("rise", "fall"):
        # the first edge after the start: n1 falls at step 1, rises at step 2
        meas += [f"meas tran tp_c2m_{d} trig v(n1) val={half} {d}=1 targ v(dc) val=0 {d}=1",
                 f"meas tran tp_m2c_{d} trig v(db) val=0 {d}=1 targ v(mz) val={half} {d}=1"]
        names += [f"tp_c2m_{d}", f"tp_m2c_{d}"]
    L += [f".tran 5p {MCML_STEP * len(BITS):.4g}", ".control", "run", *meas, "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", names


def judge(cell: str, m: dict, rows: dict, vdd: float, swing_min: float) -> tuple[list[str], dict]:
    """rows: the cell's truth table as {input tuple: output dict} from its Verilog."""
    problems, figs = [], {}

    def cmos(v):
        return 1 if v >= 0.8 * vdd else 0 if v <= 0.2 * vdd else None

    for k in range(len(BITS)):
        s = {n: m[f"s{k}_{n}"] for n in ("n1", "cz", "dc", "db", "mz", "y")}
        if cell == C2M:
            a = cmos(s["n1"])
            want = rows[(a,)]["Z"] if a is not None else None
            got = 1 if s["dc"] >= swing_min else 0 if s["dc"] <= -swing_min else None
            if a is None or got != want:
                problems.append(f"step {k}: A = {s['n1']:.2f} V, Z - Z_N = {s['dc']:.3f} V, model Z = {want}")
            figs[f"swing_{k}"] = abs(s["dc"])
            high = max(s["cz"], s["cz"] - s["dc"])
            if vdd - high > swing_min:
                problems.append(f"step {k}: high output level {high:.3f} V, not within {swing_min} V of VDD")
        else:
            a = 1 if s["db"] >= swing_min else 0 if s["db"] <= -swing_min else None
            want = rows[(a, 1 - a)]["Z"] if a is not None else None
            if a is None or cmos(s["mz"]) != want:
                problems.append(f"step {k}: A - A_N = {s['db']:.3f} V, Z = {s['mz']:.2f} V, model Z = {want}")
        if cmos(s["y"]) != BITS[k]:
            problems.append(f"step {k}: chain output {s['y']:.2f} V, input bit {BITS[k]}")
    tag = "c2m" if cell == C2M else "m2c"
    for d in ("rise", "fall"):
        figs[f"tp_{d}"] = m[f"tp_{tag}_{d}"]
    return problems, figs
