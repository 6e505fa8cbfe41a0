"""Sequential bench for MCML latches and flip-flops on the extracted netlist.

Per corner:

* function: a clocked stimulus (D switching twice per clock phase, then a
  long phase with the clock high and a long one with it low while D keeps
  switching) is run through the Verilog model in iverilog and through the
  extracted cell; Q - Q_N is sampled just before every event and compared
  with the model wherever the model's Q is known.
* hold-loop gain: the cell transparent (CLK high), D swept differentially;
  the peak of d(Q - Q_N)/d(D - D_N).  The hold pair is the sense pair's twin
  (same W/L, same tail current, gates at the output levels), so this is the
  gain around the cross-coupled loop that must exceed one for the held state
  to regenerate; the long hold phases check that it does.  A flip-flop is
  never transparent end to end: each latch is measured apart (`_gain_dff`)
  and the lower gain reported.
* clock-to-Q: D set long before the edge that makes Q change (latch: the
  opening edge, flip-flop: the rising edge); clock pair crossing to Q - Q_N
  crossing, for Q rising and falling.
* setup and hold around the capturing edge (latch: closing, flip-flop:
  rising): copies of the cell each see D change at another offset from the
  edge; a copy passes when Q - Q_N holds the value D had at the edge, at
  least swing_min, 3.5 ns later (the plan's sample time).  The boundary is narrowed in
  rounds (multisection on one grid per round), each data polarity apart;
  the larger of the two is reported.  Setup: D changes to the new value s
  before the edge; hold: D leaves the captured value h after it.

Clock and data are ideal differential sources with 50 ps edges, switching
between VDD - swing and VDD; every copy drives a second copy (fan-out of one).
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from pathlib import Path

from . import bias_point
from .tools import exit_unless_kit
from .figures import Fails, note
from .ngspice import model_lib_line
from .report import write_with_failures

EDGE = 50e-12
NS = 1e-9
SAMPLE_BEFORE = 0.3 * NS
GRID = 4                       # offsets per round: 2.5 ns / 3 / 5^4 = 1.3 ps
ROUNDS = 5                     # after five rounds, in fewer copies than 3 x 10
SEARCH = (-1.0 * NS, 1.5 * NS)  # first round's offset range


@dataclass(frozen=True)
class SeqSpec:
    cell: str
    kind: str                  # latch (transparent while CLK high) | dff (rising edge)
    ports: list[str]           # order of the extracted .subckt
    netlist: str
    vdd: float
    rfn: float
    rfp: float
    swing: float
    swing_min: float
    gain_min: float
    temperature: float


def kind(name: str) -> str | None:
    from nac130.cells import mcml_seq
    return mcml_seq.KIND.get(name)


# ---------------------------------------------------------------- stimulus
# A waveform is (initial bit, [(time of the 50 % crossing, new bit), ...]).
def _pwl(b: SeqSpec, wave, invert=False, edge: float = EDGE) -> str:
    lo, hi = b.vdd - b.swing, b.vdd
    v0, ev = wave
    lv = lambda bit: hi if bool(bit) != invert else lo
    pts, last = [f"0 {lv(v0)}"], v0
    for t, bit in ev:
        pts += [f"{t - edge / 2:.6g} {lv(last)}", f"{t + edge / 2:.6g} {lv(bit)}"]
        last = bit
    return f"pwl({' '.join(pts)})"


def _power(p: str) -> str | None:
    return {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "RFN": "rfn", "RFP": "rfp"}.get(p)


def _inst(b: SeqSpec, name: str, d: str, q: str) -> str:
    """One copy: data nets d/d_n... given as node stems."""
    m = {"D": d, "D_N": d + "n", "CLK": "clk", "CLK_N": "clkn", "Q": q, "Q_N": q + "n"}
    return f"x{name} {' '.join(_power(p) or m[p] for p in b.ports)} {b.cell}"


def _copy(b: SeqSpec, tag: str, dwave) -> list[str]:
    """Data sources, the cell and its fan-out copy; Q - Q_N as node dq_<tag>."""
    return [f"vd_{tag} d_{tag} 0 {_pwl(b, dwave)}", f"vdn_{tag} d_{tag}n 0 {_pwl(b, dwave, True)}",
            _inst(b, tag, f"d_{tag}", f"q_{tag}"), _inst(b, f"{tag}_ld", f"q_{tag}", f"ql_{tag}"),
            f"e_{tag} dq_{tag} 0 q_{tag} q_{tag}n 1"]


def _head(b: SeqSpec, corner: str, title: str, clk, edge: float = EDGE) -> list[str]:
    return [f"* {b.cell} at {corner}: {title}", model_lib_line(corner), f".include {b.netlist}",
            f".temp {b.temperature}", f"vdd vpwr 0 {b.vdd}", f"vrfn rfn 0 {b.rfn}",
            f"vrfp rfp 0 {b.rfp}", f"vclk clk 0 {_pwl(b, clk, edge=edge)}", f"vclkn clkn 0 {_pwl(b, clk, True, edge)}",
            "e_clk dclk 0 clk clkn 1"]


# ---------------------------------------------------------------- function
def function_stimulus(seed: str):
    """Clock toggling every 5 ns to 60 ns, high to 100 ns, toggling to
    120 ns, low to 160 ns; D switching at 2.5 ns into every 5 ns slot."""
    clk, level = [], 0
    for t in range(5, 60, 5):
        level ^= 1
        clk.append((t * NS, level))
    if level == 0:
        clk.append((60 * NS, 1))
    for t in range(100, 120, 5):
        clk.append((t * NS, 1 - clk[-1][1]))
    if clk[-1][1] == 1:
        clk.append((120 * NS, 0))
    rng = random.Random(seed)
    d, last = [], 0
    for k in range(32):
        bit = rng.randrange(2) if k % 3 else 1 - last   # never long without a change
        if bit != last:
            d.append(((5 * k + 2.5) * NS, bit))
            last = bit
    stop = 160 * NS
    events = sorted({t for t, _ in clk} | {t for t, _ in d} | {stop})
    samples = [t - SAMPLE_BEFORE for t in events if t > 3 * NS]
    return (0, clk), (0, d), samples, stop


def model_samples(b: SeqSpec, verilog_module: str, clk, d, samples) -> list[str]:
    """Q of the Verilog model at each sample time ('0', '1' or 'x'), via iverilog."""
    ps = lambda t: int(round(t / 1e-12))

    def block(net, wave, comp):
        v0, ev = wave
        lines, now = [f"    {net} = {v0}; {comp} = {1 - v0};"], 0
        for t, bit in ev:
            lines.append(f"    #{ps(t) - now} {net} = {bit}; {comp} = {1 - bit};")
            now = ps(t)
        return ["  initial begin", *lines, "  end"]
    tb = ["`timescale 1ps/1ps", "module tb;", "  reg D, D_N, CLK, CLK_N;", "  wire Q, Q_N;",
          f"  {b.cell} dut (.D(D), .D_N(D_N), .CLK(CLK), .CLK_N(CLK_N), .Q(Q), .Q_N(Q_N));",
          *block("D", d, "D_N"), *block("CLK", clk, "CLK_N"), "  initial begin"]
    now = 0
    for t in samples:
        tb.append(f'    #{ps(t) - now} $display("S %b %b", Q, Q_N);')
        now = ps(t)
    tb += ["    $finish;", "  end", "endmodule"]
    from nac130.verilog import simulate
    out = simulate(verilog_module, tb)
    rows = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("S ")]
    if len(rows) != len(samples):
        raise ValueError(f"{b.cell}: model printed {len(rows)} samples, expected {len(samples)}")
    for q, qn in rows:
        if q in "01" and qn != str(1 - int(q)):
            raise ValueError(f"{b.cell}: model gives Q={q} Q_N={qn}")
    return [q for q, _ in rows]


# ------------------------------------------------------- timing scenarios
def _plan(kind_: str) -> dict:
    """Clock, the capturing edge, the edge that moves Q for clock-to-Q (with
    when D changes before it), the sample time and the stop time (s)."""
    # 4 ns phases: several clock-to-Q times at ss, and the search range
    # (SEARCH) fits between the edges; a longer plan only costs simulation.
    if kind_ == "latch":   # high (transparent) 0-4, low (hold) 4-8, high 8-12
        return dict(clk=(1, [(4 * NS, 0), (8 * NS, 1)]), capture=4 * NS, cap_dir="fall",
                    launch=8 * NS, d_early=6 * NS, sample=7.5 * NS, stop=12 * NS)
    if kind_ == "dff":     # rising edges at 2 and 6 ns
        return dict(clk=(0, [(2 * NS, 1), (4 * NS, 0), (6 * NS, 1)]),
                    capture=6 * NS, cap_dir="rise", launch=6 * NS, d_early=4.5 * NS,
                    sample=9.5 * NS, stop=10 * NS)
    raise ValueError(f"unknown sequential kind {kind_!r}")


def _scenario(test: str, new: int, offset: float, plan) -> tuple:
    """D's waveform for one setup or hold copy: `new` is the value to capture."""
    e = plan["capture"]
    if test == "setup":    # old value through the first capture, new from e - offset
        return (1 - new, [(e - offset, new)])
    return (new, [(e + offset, 1 - new)])     # hold: new throughout, leaves at e + offset


def clock_to_q(tag: str, new: int, t0: float, t1: float, name: str = "") -> tuple[list[str], list[str]]:
    """Measures of copy `tag` whose Q goes to `new` on the clock edge after t0:
    clock pair crossing to Q - Q_N crossing (tcq_rise|fall<name>), and the 20-80 %
    transition of each single-ended output between its levels at t0 and t1
    (ttr_q|qn_rise|fall<name>, for Liberty)."""
    d = "rise" if new else "fall"
    meas = [f"meas tran tcq_{d}{name} trig v(dclk) val=0 rise=1 td={t0:.6g} "
            f"targ v(dq_{tag}) val=0 {d}=1 td={t0:.6g}"]
    expect = [f"tcq_{d}{name}"]
    for out, net, up in (("q", f"q_{tag}", new), ("qn", f"q_{tag}n", 1 - new)):
        od = "rise" if up else "fall"
        nm = f"{out}_{od}{name}"
        lo_hi = (f"{net}_lo", f"{net}_hi") if up else (f"{net}_hi", f"{net}_lo")
        meas += [f"meas tran {net}_a find v({net}) at={t0:.6g}",
                 f"meas tran {net}_b find v({net}) at={t1:.6g}",
                 f"let {net}_lo = min({net}_a, {net}_b) + 0.2 * abs({net}_a - {net}_b)",
                 f"let {net}_hi = min({net}_a, {net}_b) + 0.8 * abs({net}_a - {net}_b)",
                 f"meas tran ttr_{nm} trig v({net}) val=$&{lo_hi[0]} {od}=1 td={t0:.6g} "
                 f"targ v({net}) val=$&{lo_hi[1]} {od}=1 td={t0:.6g}"]
        expect.append(f"ttr_{nm}")
    return meas, expect


def timing_deck(b: SeqSpec, corner: str, copies: list[tuple[str, str, int, float]],
                clock_to_q_copies: bool = True) -> tuple[str, list[str]]:
    """Setup/hold copies (tag, test, new, offset) plus, unless told not to,
    the clock-to-Q copies."""
    p = _plan(b.kind)
    lines = _head(b, corner, "clock-to-Q, setup and hold", p["clk"])
    meas, expect = [], []
    for tag, test, new, off in copies:
        lines += _copy(b, tag, _scenario(test, new, off, p))
        meas.append(f"meas tran v_{tag} find v(dq_{tag}) at={p['sample']:.6g}")
        expect.append(f"v_{tag}")
    for new in ((1, 0) if clock_to_q_copies else ()):
        tag = f"cq{new}"
        lines += _copy(b, tag, (1 - new, [(p["d_early"], new)]))
        m, e = clock_to_q(tag, new, p["launch"] - 1 * NS, p["stop"] - 0.1 * NS)
        meas += m
        expect += e
    lines += [f".tran 20p {p['stop']:.6g}", ".control", "run", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expect


def _gain_latch(b: SeqSpec) -> tuple[list[str], list[str]]:
    """Transparent twin: CLK high, D swept differentially (source gsw)."""
    m = {"D": "gd", "D_N": "gdn", "CLK": "vpwr", "CLK_N": "gclkl", "Q": "gq", "Q_N": "gqn"}
    lines = [f"xg {' '.join(_power(p) or m[p] for p in b.ports)} {b.cell}",
             f"xgl {' '.join(_power(p) or {'D': 'gq', 'D_N': 'gqn', 'Q': 'glq', 'Q_N': 'glqn'}.get(p, m[p]) for p in b.ports)} {b.cell}"]
    return lines, ["let g = abs(deriv(v(gq) - v(gqn)))", "let gmax = vecmax(g)", "echo MEAS gain $&gmax"]


def _gain_dff(b: SeqSpec) -> tuple[list[str], list[str]]:
    """A flip-flop is never transparent end to end, so each latch apart, on
    the probe copy of the netlist (master outputs M, M_N as extra ports):
    the master with CLK low, D swept, M - M_N observed; the slave with CLK
    high and M, M_N driven by the sweep (overriding the held master),
    Q - Q_N observed and loaded by a copy.  Each sense pair is the twin of
    its latch's hold pair, so each is that latch's hold-loop gain."""
    probe = f"{b.cell}{PROBE}"
    mm = {"D": "gd", "D_N": "gdn", "CLK": "gclkl", "CLK_N": "vpwr", "Q": "gmq", "Q_N": "gmqn",
          "M": "gm", "M_N": "gmn"}
    ms = {"D": "gd", "D_N": "gdn", "CLK": "vpwr", "CLK_N": "gclkl", "Q": "gsq", "Q_N": "gsqn",
          "M": "gd", "M_N": "gdn"}
    ld = {"D": "gsq", "D_N": "gsqn", "CLK": "vpwr", "CLK_N": "gclkl", "Q": "glq", "Q_N": "glqn"}
    ports = [*b.ports, "M", "M_N"]
    lines = [f"xgm {' '.join(_power(p) or mm[p] for p in ports)} {probe}",
             f"xgs {' '.join(_power(p) or ms[p] for p in ports)} {probe}",
             f"xgl {' '.join(_power(p) or ld[p] for p in b.ports)} {b.cell}"]
    ctl = []
    for tag, (t, c) in (("master", ("gm", "gmn")), ("slave", ("gsq", "gsqn"))):
        ctl += [f"let g_{tag} = vecmax(abs(deriv(v({t}) - v({c}))))", f"echo MEAS gain_{tag} $&g_{tag}"]
    return lines, ctl


PROBE = "__probe"       # suffix of a flip-flop netlist copy with its master outputs as ports


def master_outputs(netlist: str, cell: str, q: str = "Q", qn: str = "Q_N") -> tuple[str, str]:
    """The extracted names of a flip-flop's master outputs (M, M_N): the
    gates, other than ports, of the nfets draining Q_N and Q (the slave's
    sense pair: M high pulls Q_N low)."""
    ports, devs = _subckt(netlist, cell)
    found = []
    for out in (qn, q):
        gates = {f[2] for f in devs if "nfet" in f[5] and out in (f[1], f[3]) and f[2] not in ports}
        if len(gates) != 1:
            raise ValueError(f"{cell}: {len(gates)} non-port gates drive {out}'s drains, expected one")
        found.append(gates.pop())
    return found[0], found[1]


def _subckt(netlist: str, cell: str) -> tuple[list[str], list[list[str]]]:
    ports, devs, inside = [], [], False
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if f[:2] == [".subckt", cell]:
            ports, inside = f[2:], True
        elif f[:1] == [".ends"]:
            inside = False
        elif inside and f and f[0][:1].upper() == "X" and len(f) >= 6:
            devs.append(f)
    return ports, devs


def write_probe(netlist: str, cell: str, out: Path) -> Path:
    """A copy of the extracted subckt, renamed, with the master outputs
    appended to its ports (as M, M_N in that order)."""
    m, mn = master_outputs(netlist, cell)
    text = []
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if f[:2] == [".subckt", cell]:
            line = " ".join([".subckt", cell + PROBE, *f[2:], m, mn])
        text.append(line)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return out


def function_deck(b: SeqSpec, corner: str, clk, d, samples, stop, probe: str = "") -> tuple[str, list[str]]:
    """Function against the model, plus the hold-loop gain (a flip-flop's
    needs `probe`, from `write_probe`)."""
    lines = _head(b, corner, "function against the Verilog model, hold-loop gain", clk)
    lines += _copy(b, "f", d)
    # gain: a DC sweep of gsw, differentially around the common mode
    cm = b.vdd - b.swing / 2
    lines += [f"vgclkl gclkl 0 {b.vdd - b.swing}", "vsw gsw 0 0", f"vgcm gcm 0 {cm}",
              "egd gd gcm gsw 0 0.5", "egdn gdn gcm gsw 0 -0.5"]
    if b.kind == "dff":
        lines.insert(3, f".include {probe}")
        g_lines, g_ctl = _gain_dff(b)
        g_expect = ["gain_master", "gain_slave"]
    else:
        (g_lines, g_ctl), g_expect = _gain_latch(b), ["gain"]
    lines += g_lines
    meas, expect = [], []
    for k, t in enumerate(samples):
        meas.append(f"meas tran s{k} find v(dq_f) at={t:.6g}")
        expect.append(f"s{k}")
    ctl = ["dc vsw -0.4 0.4 0.002", *g_ctl, "run", *meas]
    expect += g_expect
    lines += [f".tran 5p {stop:.6g}", ".control", *ctl, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expect


# ------------------------------------------------------------------- judge
def judge_function(b: SeqSpec, measures: dict, model: list[str]) -> tuple[list[str], dict]:
    problems, levels = [], []
    checked = 0
    for k, want in enumerate(model):
        v = measures.get(f"s{k}")
        if want not in "01" or v is None:
            continue
        checked += 1
        levels.append(abs(v))
        got = 1 if v >= b.swing_min else 0 if v <= -b.swing_min else None
        if got != int(want):
            problems.append(f"sample {k}: Q - Q_N = {v:.3f} V, model says {want}")
    if checked < len(model) // 2:
        problems.append(f"only {checked} of {len(model)} samples have a known model value")
    figs = {"swing": min(levels)} if levels else {}
    return problems, figs


def grid(lo: float, hi: float, first: bool) -> list[float]:
    """The offsets of one round: the whole first range, then the inside of
    the bracket left by the previous round (its ends are known)."""
    if first:
        return [lo + (hi - lo) * i / (GRID - 1) for i in range(GRID)]
    return [lo + (hi - lo) * (i + 1) / (GRID + 1) for i in range(GRID)]


def narrow(xs: list[float], passes: list[bool], first: bool) -> tuple[float, float] | str:
    """The bracket between the last failing offset and the next one (which
    passes), or why there is none.  After the first round the bracket's
    ends count as fail (low) and pass (high)."""
    lo, hi = xs[0], xs[-1]
    if not first:
        step = (xs[1] - xs[0])
        xs, passes = [xs[0] - step, *xs, xs[-1] + step], [False, *passes, True]
    if all(passes):
        return f"passes over the whole range from {lo * 1e12:.0f} ps"
    if not passes[-1]:
        return f"fails up to {hi * 1e12:.0f} ps"
    i = max(k for k, ok in enumerate(passes) if not ok)
    return xs[i], xs[i + 1]


def setup_hold(b: SeqSpec, corner: str, work: Path, run) -> tuple[list[str], dict, float]:
    """Multisection rounds for setup and hold, each data polarity; returns
    (problems, figures, seconds).  `run(text, dir, name, expect)` runs ngspice."""
    ranges = {(t, n): SEARCH for t in ("setup", "hold") for n in (1, 0)}
    problems, figs, secs = [], {}, 0.0
    for rnd in range(ROUNDS):
        copies = []
        xs = {k: grid(lo, hi, rnd == 0) for k, (lo, hi) in ranges.items()}
        for (t, n), offs in xs.items():
            for i, off in enumerate(offs):
                copies.append((f"{t[0]}{n}_{i}", t, n, off))
        text, expect = timing_deck(b, corner, copies, clock_to_q_copies=rnd == 0)
        r = run(text, work / f"seq_{corner}", f"{b.cell}_r{rnd}", expect)
        secs += r.seconds
        if not r.ok:
            return [f"round {rnd}: {r.message}"], figs, secs
        if rnd == 0:
            figs.update({k: v for k, v in r.measures.items() if k.startswith(("tcq_", "ttr_"))})
        for (t, n) in list(ranges):
            ok = []
            for i in range(GRID):
                v = r.measures[f"v_{t[0]}{n}_{i}"]
                ok.append(v >= b.swing_min if n else v <= -b.swing_min)
            res = narrow(xs[(t, n)], ok, rnd == 0)
            if isinstance(res, str):
                return [f"{t} (D {'rising' if n else 'falling'}): {res}"], figs, secs
            ranges[(t, n)] = res
    for (t, n), (_lo, hi) in ranges.items():   # per data polarity, for Liberty's rise/fall constraints
        figs[f"{t}_{'rise' if n else 'fall'}"] = hi
    for t in ("setup", "hold"):
        figs[t] = max(ranges[(t, n)][1] for n in (1, 0))   # the first passing offset, worst polarity
    figs["tcq"] = max(figs["tcq_rise"], figs["tcq_fall"])
    figs["resolution"] = max(hi - lo for lo, hi in ranges.values())
    return problems, figs, secs


def run_corner(spec, pex: Path, corner: str, work: Path, tpl, fails: Fails | None = None
               ) -> tuple[bool, list[str], float, dict]:
    """Every sequential check of one cell at one corner: (ok, problems, seconds, figures);
    gain and swing past their limits are also noted in `fails`."""
    from nac130 import verilog
    from . import bias_point, magic, ngspice
    m = tpl["mcml"]
    rfn, rfp = bias_point.row_bias(corner)
    b = SeqSpec(cell=spec.name, kind=kind(spec.name), ports=magic.subckt_ports(pex, spec.name),
                netlist=str(pex), vdd=tpl.num("library", "vdd"), rfn=rfn, rfp=rfp,
                swing=m["swing_target"], swing_min=m["swing_min"], gain_min=m["gain_min"],
                temperature=m["temperature"])
    clk, d, samples, stop = function_stimulus(spec.name)
    model = model_samples(b, verilog.module(spec), clk, d, samples)
    probe = ""
    if b.kind == "dff":
        probe = str(write_probe(str(pex), spec.name, work / f"seq_{corner}" / f"{spec.name}{PROBE}.spice"))
    text, expect = function_deck(b, corner, clk, d, samples, stop, probe)
    r = ngspice.run(text, work / f"seq_{corner}", f"{spec.name}_fn", expect=expect)
    if not r.ok:
        return False, [r.message], r.seconds, {}
    problems, figs = judge_function(b, r.measures, model)
    gains = {k: r.measures[k] for k in expect if k.startswith("gain")}
    figs.update(gains)
    figs["gain"] = min(gains.values())      # a flip-flop: the weaker of its two latches
    if figs["gain"] < b.gain_min:
        problems.append(note(fails, "figure.gain", "gain", figs["gain"],
                             f"hold-loop gain {figs['gain']:.2f} < {b.gain_min}"))
    if figs.get("swing", 0) < b.swing_min:
        problems.append(note(fails, "figure.swing", "swing", figs.get("swing", 0),
                             f"swing {figs.get('swing', 0):.3f} V < {b.swing_min} V"))
    p2, f2, secs = setup_hold(b, corner, work, lambda t, w, n, e: ngspice.run(t, w, n, expect=e))
    return not (problems or p2), problems + p2, r.seconds + secs, {**figs, **f2}


# ------------------------------------------------------------------ report
def write_report(out: dict, path: Path, tpl) -> None:
    """reports/mcml_seq.md: sign-off verdicts and timing of the clocked cells."""
    m = tpl["mcml"]
    res = out["results"]
    ps = lambda v: f"{v * 1e12:.0f}"
    L = ["# nac130 MCML sequential cells: setup, hold, clock-to-Q", "",
         "Regenerate: `make seq-report` (runs `python -m nac130.signoff.seq_bench --report reports/mcml_seq.md`).", "",
         "Each cell goes through the whole sign-off (`nac130.signoff.flow`: Magic and KLayout DRC between taps "
         "and in the abutment array, netgen LVS against `cells/schematics/`, parasitic extraction) and "
         "the sequential bench (`nac130.signoff.seq_bench`) on the extracted netlist, with a fan-out of one copy "
         "of the cell, bias: " + bias_point.describe() + ", clock and data "
         f"differential {m['swing_target']} V with {EDGE * 1e12:.0f} ps edges, {m['temperature']} C.", "",
         "- function: a clocked stimulus (including 40 ns with the clock high and 40 ns low while D keeps "
         "switching) compared sample by sample with the Verilog model run through iverilog.",
         "- gain: peak d(Q - Q_N)/d(D - D_N) with the cell transparent; the hold pair is the sense pair's "
         f"twin, so this is the cross-coupled loop gain (limit >= {m['gain_min']}; > 1 makes the hold bistable). "
         "A flip-flop: the lower of its master's d(M - M_N)/d(D - D_N) with CLK low and its slave's "
         "d(Q - Q_N)/d(M - M_N) with CLK high (M, M_N driven), on a netlist copy with M, M_N as ports.",
         "- clk-to-Q: clock pair crossing to Q - Q_N crossing (latch: opening edge, flip-flop: rising edge).",
         "- setup / hold: around the capturing edge (latch: closing, flip-flop: rising), the smallest offset "
         f"of a D change that still captures the right value (|Q - Q_N| >= {m['swing_min']} V "
         f"{(_plan('dff')['sample'] - _plan('dff')['capture']) / NS:g} ns later), found by {ROUNDS} rounds of a {GRID}-point grid, worse data polarity.", "",
         "| cell | corner | sign-off | clk-to-Q rise / fall (ps) | setup (ps) | hold (ps) | gain | swing (V) |",
         "|---|---|---|---|---|---|---|---|"]
    for n, st in res.items():
        if not kind(n):
            continue
        ok = all(s.ok is not False for s in st.values())
        for c in ("tt", "ss"):
            f = st[f"sim_{c}"].figures
            if "setup" not in f:
                L.append(f"| {n} | {c} | {'pass' if ok else '**FAIL**'} | - | - | - | - | - |")
                continue
            L.append(f"| {n} | {c} | {'pass' if ok else '**FAIL**'} | {ps(f['tcq_rise'])} / {ps(f['tcq_fall'])} | "
                     f"{ps(f['setup'])} | {ps(f['hold'])} | {f['gain']:.2f} | {f['swing']:.3f} |")
    write_with_failures(L, res, path)


def main(argv: list[str] | None = None) -> int:
    """Sign off the clocked cells and write their timing report."""
    exit_unless_kit("seq_bench")       # a PDK naming no sky130A kit stops here, in one line
    import argparse
    import sys
    from nac130 import template as _template
    from nac130.cells import mcml_seq
    from . import flow
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("cells", nargs="*", help="default: every clocked cell")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", type=Path, default=flow.REPO / "build" / "seq")
    ap.add_argument("--report", type=Path, default=flow.REPO / "reports" / "mcml_seq.md")
    a = ap.parse_args(argv)
    names = a.cells or list(mcml_seq.KIND)
    bad = [n for n in names if not kind(n)]
    if flow.unknown_cell(names):
        return 2
    if bad:
        print(f"error: not clocked cells: {', '.join(bad)}", file=sys.stderr)
        return 2
    out = flow.signoff(names, a.build.resolve(), a.jobs)
    write_report(out, a.report, _template.default())
    print(f"wrote {a.report}")
    return 0 if all(flow.passed(st) for st in out["results"].values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
