"""MCML figures beyond function, swing, tp and skew, as the thesis (ch. 3.3)
constrains them, measured in the same ngspice run as nac130.signoff.benches:

- DC gain (3.3.1): slope of the differential DC transfer, |dV(OUT-OUTB) /
  dV(IN-INB)|, at the switching point (where OUT-OUTB crosses 0).  Each
  input pair is swept from -swing to +swing around its mid level with the
  other inputs held at every state in which it moves an output; the figure
  is the worst over inputs, states and outputs.
- voltage swing ratio (3.3.3): settled |OUT-OUTB| / applied input swing,
  worst over every state of the transient.
- signal slope ratio (3.3.4): trf / tp per single-ended output and arc
  (the arcs tp is timed on), trf its 10-90 % time between the settled
  levels around that edge.  An ideal first-order gate gives 3.17 (App. A).
- static current: DUT current from VDD (ammeter vidd) at the DC operating
  point of every input state; reported, judged by no limit in the template.

Inputs of a pair are driven as  X = pwl_X + sw_X/2,  X_N = pwl_X_N - sw_X/2:
sw_X is 0 in the transient and is swept (or set) by the DC analysis.
"""
from __future__ import annotations

from .figures import Fails, note

DC_POINTS = 40           # per sweep; 100 moved the worst mux4 gain by 0.3 % and cost 12 s more


def _in_pairs(b) -> list[tuple[str, str]]:
    return [(t, c) for t, c in b.pairs if t in b.inputs]


def _out_pairs(b) -> list[tuple[str, str]]:
    return [(t, c) for t, c in b.pairs if t in b.outputs]


def source_node(b, p: str) -> str:
    """Node the transient source of input `p` drives."""
    return f"{p.lower()}_p" if any(p in pr for pr in _in_pairs(b)) else p.lower()


def netlist_lines(b) -> list[str]:
    lines = ["vidd vpwr vpwr_dut 0"]
    for t, c in _in_pairs(b):
        s = f"sw_{t.lower()}"
        lines += [f"vsw_{t.lower()} {s} 0 0",
                  f"esw_{t.lower()} {t.lower()} {t.lower()}_p {s} 0 0.5",
                  f"esw_{c.lower()} {c.lower()} {c.lower()}_p {s} 0 -0.5"]
    return lines


def _flip(b, ins: dict, p: str) -> dict:
    want = dict(ins, **{p: 1 - ins[p]})
    for t, c in b.pairs:
        if t == p:
            want[c] = 1 - want[p]
    return want


def sweeps(b) -> list[tuple[str, dict, list[str]]]:
    """(input, other inputs' state, outputs it moves) for every state in
    which switching that input alone moves an output."""
    table = {tuple(sorted(i.items())): o for i, o in b.rows}
    out = []
    for t, _ in _in_pairs(b):
        for ins, outs in b.rows:
            if ins[t]:
                continue
            other = table[tuple(sorted(_flip(b, ins, t).items()))]
            moved = [o for o, _ in _out_pairs(b) if other[o] != outs[o]]
            if moved:
                out.append((t, ins, moved))
    return out


def control_lines(b, seq, step: float, arcs: list) -> tuple[list[str], list[str]]:
    """Control-block lines (after the transient and its tp measures) and the
    names they must produce."""
    lines, names = [], []
    for k, t_in, _edge, out, up in arcs:
        o, i = out.lower(), t_in.lower()
        tag = f"{i}_{o}_{k}"     # a_/b_ settled levels come from the tp lines
        d = "rise" if up else "fall"
        td = f"{(k - 0.5) * step:.4g}"
        n = f"trf_{i}_{o}_{d}"
        lines += [f"let p10_{tag} = a_{tag} + 0.1 * (b_{tag} - a_{tag})",
                  f"let p90_{tag} = a_{tag} + 0.9 * (b_{tag} - a_{tag})",
                  f"meas tran {n} trig v({o}) val=$&p10_{tag} {d}=1 td={td} "
                  f"targ v({o}) val=$&p90_{tag} {d}=1 td={td}"]
        names.append(n)
    base = seq[0][0]
    sw = 2 * b.swing

    def offset(t, v):            # sw_t that puts input pair t at logic v
        return 0.0 if v == base[t] else (sw if v else -sw)

    for j, (t, ins, moved) in enumerate(sweeps(b)):
        for u, _ in _in_pairs(b):
            lines.append(f"alter vsw_{u.lower()} dc = {offset(u, ins[u]):.4g}")
        lo, hi = offset(t, 0), offset(t, 1)
        h = (hi - lo) / DC_POINTS
        lines.append(f"dc vsw_{t.lower()} {lo:.4g} {hi:.4g} {h:.4g}")
        for o in moved:
            # ngspice 45 `meas dc ... deriv` fails: central difference
            # over one sweep step either side of the crossing instead
            n, d = f"g_{t.lower()}_{o.lower()}_{j}", f"v(d_{o.lower()})"
            lines += [f"meas dc x_{n} when {d}=0",
                      f"let xl_{n} = x_{n} - {h:.4g}", f"let xh_{n} = x_{n} + {h:.4g}",
                      f"meas dc yl_{n} find {d} at=$&xl_{n}",
                      f"meas dc yh_{n} find {d} at=$&xh_{n}",
                      f"let {n} = (yh_{n} - yl_{n}) / {2 * h:.4g}", f"set {n} = $&{n}"]
            names.append(n)
    # static current: operating point of every input state (transient
    # samples of a supply current carry integration ringing)
    for j, (ins, _) in enumerate(b.rows):
        for u, _ in _in_pairs(b):
            lines.append(f"alter vsw_{u.lower()} dc = {offset(u, ins[u]):.4g}")
        n = f"idd_{j}"
        lines += ["op", f"let {n} = vidd#branch", f"set {n} = $&{n}"]
        names.append(n)
    # printed once every analysis is done: ngspice's stderr notes (gmin
    # stepping) land inside stdout lines printed between analyses
    lines += [f"echo MEAS {n} ${n}" for n in names if n.startswith(("g_", "idd_"))]
    return lines, names


def judge(b, measures: dict[str, float], figs: dict, limits: dict, fails: Fails | None = None
          ) -> tuple[bool, list[str], dict]:
    """Gain, swing ratio and slope ratio against the template [mcml] limits;
    `figs` holds benches.judge's swing and tp figures.  Points past a limit are
    also noted in `fails`."""
    problems, out = [], {}
    g = {k: abs(v) for k, v in measures.items() if k.startswith("g_")}
    if g:
        worst = min(g, key=g.get)
        out["gain"], out["gain_at"] = g[worst], worst[2:].rsplit("_", 1)[0]
        if g[worst] < limits["gain_min"]:
            problems.append(note(fails, "figure.gain", "gain", g[worst],
                                 f"DC gain {g[worst]:.2f} ({out['gain_at']}) < {limits['gain_min']}"))
    else:
        problems.append("no DC gain measured")
    if "swing" in figs:
        out["swing_ratio"] = figs["swing"] / b.swing
        if out["swing_ratio"] < limits["swing_ratio_min"]:
            problems.append(note(fails, "figure.swing_ratio", "swing_ratio", out["swing_ratio"],
                                 f"swing ratio {out['swing_ratio']:.3f} < {limits['swing_ratio_min']}"))
    ssr = {}
    for k, v in measures.items():
        if k.startswith("trf_"):
            out[k] = v
            tp = figs.get("tp_" + k[4:])
            if tp:
                ssr[k[4:]] = v / tp
    for k, v in ssr.items():
        out[f"ssr_{k}"] = v
        if v > limits["slope_ratio_max"]:
            problems.append(note(fails, "figure.slope_ratio", f"ssr_{k}", v,
                                 f"slope ratio trf/tp {v:.2f} on {k} > {limits['slope_ratio_max']}"))
    if not ssr:
        problems.append("no slope ratio measured")
    idd = [v for k, v in measures.items() if k.startswith("idd_")]
    if idd:
        out["idd_min"], out["idd_max"] = min(idd), max(idd)
    return not problems, problems, out
