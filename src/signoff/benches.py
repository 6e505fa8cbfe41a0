"""ngspice benches for extracted cells: exhaustive function against the
Verilog model, and for MCML cells swing and OUT/OUTB delays.

One deck per cell and corner.  Inputs step through every input combination
(and back to the first, so each input switches both ways); each step is
sampled at its end and judged by logic level.  MCML inputs swing between
VDD and VDD - swing_target; outputs are read differentially.
"""
from __future__ import annotations

from dataclasses import dataclass

from .ngspice import model_lib_line

CMOS_STEP = 2e-9
MCML_STEP = 5e-9
EDGE = 50e-12


@dataclass(frozen=True)
class BenchSpec:
    cell: str
    family: str                   # cmos | mcml
    ports: list[str]              # order of the extracted .subckt
    inputs: list[str]
    outputs: list[str]
    pairs: list[tuple[str, str]]
    rows: list                    # truth table [(inputs, outputs)]
    netlist: str                  # absolute path of the extracted netlist
    vdd: float
    rfn: float
    rfp: float
    swing: float                  # MCML input swing (V)
    temperature: float


def _node(p: str) -> str:
    return {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "RFN": "rfn", "RFP": "rfp"}.get(p, p.lower())


def _levels(b: BenchSpec) -> tuple[float, float]:
    return (b.vdd - b.swing, b.vdd) if b.family == "mcml" else (0.0, b.vdd)


def sequence(b: BenchSpec) -> list:
    """Truth-table rows in order, then the first row again."""
    return list(b.rows) + ([b.rows[0]] if len(b.rows) > 1 else [])


def deck(b: BenchSpec, corner: str) -> tuple[str, list[str]]:
    """The deck text and the measurement names it must produce."""
    step = MCML_STEP if b.family == "mcml" else CMOS_STEP
    lo, hi = _levels(b)
    seq = sequence(b)
    tstop = step * len(seq)
    lines = [f"* {b.cell} at {corner}: exhaustive function on the extracted netlist",
             model_lib_line(corner), f".include {b.netlist}", f".temp {b.temperature}",
             f"vdd vpwr 0 {b.vdd}", f"vrfn rfn 0 {b.rfn}", f"vrfp rfp 0 {b.rfp}"]
    for p in b.inputs:
        pts = []
        for k, (ins, _) in enumerate(seq):
            v = hi if ins[p] else lo
            pts += [f"{k * step + (EDGE if k else 0):.4g} {v}", f"{(k + 1) * step:.4g} {v}"]
        lines.append(f"v{p.lower()} {p.lower()} 0 pwl({' '.join(pts)})")
    lines.append(f"xdut {' '.join(_node(p) for p in b.ports)} {b.cell}")
    # fan-out of one: a second copy driven by the outputs, when they line up
    if b.inputs and len(b.inputs) == len(b.outputs):
        m = dict(zip(b.inputs, b.outputs))
        lines.append(f"xload {' '.join(_node(m[p]) if p in m else _node(p) + '_ld' if p in b.outputs else _node(p) for p in b.ports)} {b.cell}")
    else:
        lines += [f"cload_{o.lower()} {o.lower()} 0 2f" for o in b.outputs]
    expect = []
    meas = []
    observed = _observed(b)
    if b.family == "mcml":  # differential voltages as nodes, for sampling and triggers
        for t, c in b.pairs:
            lines.append(f"e_{t.lower()} d_{t.lower()} 0 {t.lower()} {c.lower()} 1")
    for k in range(len(seq)):
        t = (k + 1) * step - step * 0.05
        for o in observed:
            node = f"d_{o[0].lower()}" if b.family == "mcml" else o.lower()
            name = f"s{k}_{(o[0] if b.family == 'mcml' else o).lower()}"
            meas.append(f"meas tran {name} find v({node}) at={t:.4g}")
            expect.append(name)
    if b.family == "mcml":
        meas_d, exp_d = _mcml_delays(b, seq, step)
        meas += meas_d
        expect += exp_d
    lines += [f".tran 5p {tstop:.4g}", ".control", "run", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expect


def _observed(b: BenchSpec):
    if b.family == "mcml":
        return [(t, c) for t, c in b.pairs if t in b.outputs]
    return list(b.outputs)


def _mcml_delays(b: BenchSpec, seq, step):
    """tp of each single-ended output on the first rising and the first falling
    edge of each input pair that moves it.  Thresholds are each output's own
    50 % level, from its settled high and low samples in this same run."""
    lines, names = [], []
    ins_pairs = [(t, c) for t, c in b.pairs if t in b.inputs]
    mids = set()
    for t_in, c_in in ins_pairs:
        done_edges = set()
        for k in range(1, len(seq)):
            if seq[k][0][t_in] == seq[k - 1][0][t_in]:
                continue
            edge = "rise" if seq[k][0][t_in] else "fall"
            if edge in done_edges:
                continue
            done_edges.add(edge)
            td = f"{(k - 0.5) * step:.4g}"
            for t_out, c_out in _observed(b):
                if seq[k][1][t_out] == seq[k - 1][1][t_out]:
                    continue
                for out, up in ((t_out, seq[k][1][t_out]), (c_out, 1 - seq[k][1][t_out])):
                    o = out.lower()
                    if o not in mids:
                        # settled levels just before this edge and at the end of its step
                        lines += [f"meas tran {o}_a find v({o}) at={(k - 0.05) * step:.4g}",
                                  f"meas tran {o}_b find v({o}) at={(k + 0.95) * step:.4g}",
                                  f"let {o}_mid = ({o}_a + {o}_b) / 2"]
                        mids.add(o)
                    d = "rise" if up else "fall"
                    name = f"tp_{o}_{d}"
                    if name in names:
                        continue
                    lines.append(f"meas tran {name} trig v(d_{t_in.lower()}) val=0 {edge}=1 td={td} "
                                 f"targ v({o}) val=$&{o}_mid {d}=1 td={td}")
                    names.append(name)
    return lines, names


def judge(b: BenchSpec, measures: dict[str, float], swing_min: float) -> tuple[bool, list[str], dict]:
    """Compare sampled levels with the model; return (ok, problems, figures)."""
    problems, figs = [], {}
    seq = sequence(b)
    lo, hi = _levels(b)
    swings = []
    for k, (ins, outs) in enumerate(seq):
        for o in _observed(b):
            key = (o[0] if b.family == "mcml" else o)
            v = measures.get(f"s{k}_{key.lower()}")
            if v is None:
                problems.append(f"step {k}: no sample of {key}")
                continue
            want = outs[key]
            if b.family == "mcml":
                swings.append(abs(v))
                got = 1 if v >= swing_min else 0 if v <= -swing_min else None
            else:
                got = 1 if v >= 0.8 * b.vdd else 0 if v <= 0.2 * b.vdd else None
            if got != want:
                problems.append(f"step {k} {ins}: {key} = {v:.3f} V, model says {want}")
    if b.family == "mcml" and swings:
        figs["swing"] = min(swings)
        if figs["swing"] < swing_min:
            problems.append(f"swing {figs['swing']:.3f} V < {swing_min} V")
    for k, v in measures.items():
        if k.startswith("tp_"):
            figs[k] = v
    return not problems, problems, figs


def skew(figs: dict, pairs: list[tuple[str, str]], tol: float) -> tuple[bool, list[str], dict]:
    """OUT and OUTB must switch alike: |tp(OUT) - tp(OUTB)| / mean <= tol for
    rising and for falling outputs (the two halves of the gate match)."""
    problems, out = [], {}
    for t, c in pairs:
        for d in ("rise", "fall"):
            a, b_ = f"tp_{t.lower()}_{d}", f"tp_{c.lower()}_{d}"
            if a in figs and b_ in figs:
                s = abs(figs[a] - figs[b_]) / ((figs[a] + figs[b_]) / 2)
                out[f"skew_{t.lower()}_{d}"] = s
                if s > tol:
                    problems.append(f"{a} {figs[a] * 1e12:.1f} ps vs {b_} {figs[b_] * 1e12:.1f} ps: "
                                    f"skew {s:.1%} > {tol:.0%}")
            else:
                problems.append(f"{a} or {b_} not measured")
    return not problems, problems, out
