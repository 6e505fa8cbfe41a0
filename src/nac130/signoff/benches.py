"""ngspice benches for extracted cells: exhaustive function against the
Verilog model, and for MCML cells swing and OUT/OUTB delays.

One deck per cell and corner.  Inputs step through every input combination
(and back to the first, so each input switches both ways); each step is
sampled at its end and judged by logic level.  MCML inputs swing between
VDD and VDD - swing_target; outputs are read differentially.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import mcml_figures
from .figures import Fails, note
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
    # netlist lines driving nodes rfn/rfp; empty: ideal sources at rfn/rfp
    # (a bias cell instance goes here once the RFN/RFP cells exist)
    bias: tuple[str, ...] = ()


def _node(p: str) -> str:
    return {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "RFN": "rfn", "RFP": "rfp"}.get(p, p.lower())


def _levels(b: BenchSpec) -> tuple[float, float]:
    return (b.vdd - b.swing, b.vdd) if b.family == "mcml" else (0.0, b.vdd)


def sequence(b: BenchSpec) -> list:
    """Every truth-table row in Gray-code order (each step switches one
    input), then for each input and each output it moves a state where it
    moves that output, switched up and down: every state is visited and
    every input's rising and falling arc to every output is exercised
    alone.  Rows come in binary counting order."""
    rows = list(b.rows)
    if len(rows) <= 1:
        return rows
    seq = [rows[i ^ (i >> 1)] for i in range(len(rows))]

    def flip(row, p):
        want = dict(row[0], **{p: 1 - row[0][p]})
        for t, c in b.pairs:
            if t == p:
                want[c] = 1 - want[p]
        return next(r for r in rows if r[0] == want)

    outs = [o[0] if b.family == "mcml" else o for o in _observed(b)]
    for p in [t for t, _ in b.pairs if t in b.inputs] or list(b.inputs):
        states = []     # a full adder's A moves S in one state, CO in another
        for o in outs:
            r = next((r for r in rows if r[0][p] == 0 and flip(r, p)[1][o] != r[1][o]), None)
            if r is not None and r not in states:
                states.append(r)
                seq += [r, flip(r, p), r]
    return seq + [seq[0]]


def deck(b: BenchSpec, corner: str, extra: tuple[str, ...] = ()) -> tuple[str, list[str]]:
    """The deck text and the measurement names it must produce.  `extra`:
    netlist lines added as they are (a planted fault, a load).  MCML decks
    also carry the figures of nac130.signoff.mcml_figures: DUT supply current,
    10-90 % times and DC transfer sweeps."""
    step = MCML_STEP if b.family == "mcml" else CMOS_STEP
    lo, hi = _levels(b)
    seq = sequence(b)
    tstop = step * len(seq)
    lines = [f"* {b.cell} at {corner}: exhaustive function on the extracted netlist",
             model_lib_line(corner), f".include {b.netlist}", f".temp {b.temperature}",
             f"vdd vpwr 0 {b.vdd}",
             *(b.bias or (f"vrfn rfn 0 {b.rfn}", f"vrfp rfp 0 {b.rfp}"))]
    mcml = b.family == "mcml"
    if mcml:
        lines += mcml_figures.netlist_lines(b)
    for p in b.inputs:
        pts = []
        for k, (ins, _) in enumerate(seq):
            v = hi if ins[p] else lo
            pts += [f"{k * step + (EDGE if k else 0):.4g} {v}", f"{(k + 1) * step:.4g} {v}"]
        node = mcml_figures.source_node(b, p) if mcml else p.lower()
        lines.append(f"v{p.lower()} {node} 0 pwl({' '.join(pts)})")
    # MCML: the DUT draws VDD through ammeter vidd (the load copy does not)
    dut = ["vpwr_dut" if mcml and p in ("VPWR", "VPB") else _node(p) for p in b.ports]
    lines.append(f"xdut {' '.join(dut)} {b.cell}")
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
        meas_f, exp_f = mcml_figures.control_lines(b, seq, step, list(_arcs(b, seq)))
        meas += meas_f
        expect += exp_f
    lines += list(extra)
    lines += [f".tran 5p {tstop:.4g}", ".control", "run", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expect


def _observed(b: BenchSpec):
    if b.family == "mcml":
        return [(t, c) for t, c in b.pairs if t in b.outputs]
    return list(b.outputs)


def _arcs(b: BenchSpec, seq):
    """Single-input arcs: on the first rising and the first falling edge of
    each input pair that moves an output, every output it moves.  Yields
    (step k, input, input edge, output, output rises)."""
    ins_pairs = [(t, c) for t, c in b.pairs if t in b.inputs]
    for t_in, c_in in ins_pairs:
        done: set = set()
        for k in range(1, len(seq)):
            moved = [p for p in ins_pairs if seq[k][0][p[0]] != seq[k - 1][0][p[0]]]
            if moved != [(t_in, c_in)]:
                continue                 # arcs are timed where this input switches alone
            edge = "rise" if seq[k][0][t_in] else "fall"
            outs = [o for o in _observed(b) if seq[k][1][o[0]] != seq[k - 1][1][o[0]]
                    and (o[0], seq[k][1][o[0]]) not in done]
            if not outs:
                continue                 # each output timed once rising, once falling
            done.update((o[0], seq[k][1][o[0]]) for o in outs)
            for t_out, c_out in outs:
                for out, up in ((t_out, seq[k][1][t_out]), (c_out, 1 - seq[k][1][t_out])):
                    yield k, t_in, edge, out, up


def _mcml_delays(b: BenchSpec, seq, step):
    """Per arc (see _arcs) the delay of the output.  Named
    tp_<input>_<output>_<rise|fall>; thresholds are each output's own 50 %
    level, from its settled samples around that edge in this same run."""
    lines, names = [], []
    for k, t_in, edge, out, up in _arcs(b, seq):
        td = f"{(k - 0.5) * step:.4g}"
        o, i = out.lower(), t_in.lower()
        tag = f"{i}_{o}_{k}"
        lines += [f"meas tran a_{tag} find v({o}) at={(k - 0.05) * step:.4g}",
                  f"meas tran b_{tag} find v({o}) at={(k + 0.95) * step:.4g}",
                  f"let m_{tag} = (a_{tag} + b_{tag}) / 2"]
        d = "rise" if up else "fall"
        name = f"tp_{i}_{o}_{d}"
        lines.append(f"meas tran {name} trig v(d_{i}) val=0 {edge}=1 td={td} "
                     f"targ v({o}) val=$&m_{tag} {d}=1 td={td}")
        names.append(name)
    return lines, names


def judge(b: BenchSpec, measures: dict[str, float], swing_min: float, fails: Fails | None = None
          ) -> tuple[bool, list[str], dict]:
    """Compare sampled levels with the model; return (ok, problems, figures).
    A swing under `swing_min` is also noted in `fails` (figure.swing)."""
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
            problems.append(note(fails, "figure.swing", "swing", figs["swing"],
                                 f"swing {figs['swing']:.3f} V < {swing_min} V"))
    for k, v in measures.items():
        if k.startswith("tp_"):
            figs[k] = v
    return not problems, problems, figs


def skew(figs: dict, inputs: list[str], pairs: list[tuple[str, str]], tol: float,
         fails: Fails | None = None) -> tuple[bool, list[str], dict]:
    """OUT and OUTB must switch alike on every input arc:
    |tp(OUT) - tp(OUTB)| / mean <= tol, for rising and for falling outputs."""
    problems, out = [], {}
    for i in (x.lower() for x in inputs):
        for t, c in pairs:
            for d in ("rise", "fall"):
                a, b_ = f"tp_{i}_{t.lower()}_{d}", f"tp_{i}_{c.lower()}_{d}"
                if a not in figs and b_ not in figs:
                    continue             # this input never moves this output alone
                if a not in figs or b_ not in figs:
                    problems.append(f"{a} or {b_} not measured")
                    continue
                s = abs(figs[a] - figs[b_]) / ((figs[a] + figs[b_]) / 2)
                key = f"skew_{i}_{t.lower()}_{d}"
                out[key] = s
                if s > tol:
                    problems.append(note(fails, "figure.skew", key, s,
                                         f"{a} {figs[a] * 1e12:.1f} ps vs {b_} {figs[b_] * 1e12:.1f} ps: "
                                         f"skew {s:.1%} > {tol:.0%}"))
    if not out:
        problems.append("no arc timed")
    return not problems, problems, out
