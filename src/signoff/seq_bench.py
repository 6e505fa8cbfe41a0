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
  to regenerate; the long hold phases check that it does.
* clock-to-Q: D set long before the edge that makes Q change (latch: the
  opening edge, flip-flop: the rising edge); clock pair crossing to Q - Q_N
  crossing, for Q rising and falling.
* setup and hold around the capturing edge (latch: closing, flip-flop:
  rising): copies of the cell each see D change at another offset from the
  edge; a copy passes when Q - Q_N holds the value D had at the edge, at
  least swing_min, half a period later.  The boundary is narrowed in
  rounds (multisection on one grid per round), each data polarity apart;
  the larger of the two is reported.  Setup: D changes to the new value s
  before the edge; hold: D leaves the captured value h after it.

Clock and data are ideal differential sources with 50 ps edges, switching
between VDD - swing and VDD; every copy drives a second copy (fan-out of one).
"""
from __future__ import annotations

import os
import random
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .ngspice import model_lib_line

EDGE = 50e-12
NS = 1e-9
SAMPLE_BEFORE = 0.3 * NS
GRID = 10                      # offsets per round
ROUNDS = 3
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
def _pwl(b: SeqSpec, wave, invert=False) -> str:
    lo, hi = b.vdd - b.swing, b.vdd
    v0, ev = wave
    lv = lambda bit: hi if bool(bit) != invert else lo
    pts, last = [f"0 {lv(v0)}"], v0
    for t, bit in ev:
        pts += [f"{t - EDGE / 2:.6g} {lv(last)}", f"{t + EDGE / 2:.6g} {lv(bit)}"]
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


def _head(b: SeqSpec, corner: str, title: str, clk) -> list[str]:
    return [f"* {b.cell} at {corner}: {title}", model_lib_line(corner), f".include {b.netlist}",
            f".temp {b.temperature}", f"vdd vpwr 0 {b.vdd}", f"vrfn rfn 0 {b.rfn}",
            f"vrfp rfp 0 {b.rfp}", f"vclk clk 0 {_pwl(b, clk)}", f"vclkn clkn 0 {_pwl(b, clk, True)}",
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
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        (tmp / "lib.v").write_text(verilog_module + "\n")
        (tmp / "tb.v").write_text("\n".join(tb) + "\n")
        env = dict(os.environ, TMPDIR="/tmp")
        subprocess.run(["iverilog", "-o", str(tmp / "a.out"), str(tmp / "tb.v"), str(tmp / "lib.v")],
                       check=True, capture_output=True, text=True, env=env)
        out = subprocess.run(["vvp", "-n", str(tmp / "a.out")], check=True, capture_output=True,
                             text=True, env=env).stdout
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
    if kind_ == "latch":   # high (transparent) 0-10, low (hold) 10-20, high 20-30
        return dict(clk=(1, [(10 * NS, 0), (20 * NS, 1)]), capture=10 * NS, cap_dir="fall",
                    launch=20 * NS, d_early=15 * NS, sample=19 * NS, stop=30 * NS)
    if kind_ == "dff":     # rising edges at 5 and 15 ns
        return dict(clk=(0, [(5 * NS, 1), (10 * NS, 0), (15 * NS, 1), (20 * NS, 0)]),
                    capture=15 * NS, cap_dir="rise", launch=15 * NS, d_early=12 * NS,
                    sample=19 * NS, stop=25 * NS)
    raise ValueError(f"unknown sequential kind {kind_!r}")


def _scenario(test: str, new: int, offset: float, plan) -> tuple:
    """D's waveform for one setup or hold copy: `new` is the value to capture."""
    e = plan["capture"]
    if test == "setup":    # old value through the first capture, new from e - offset
        return (1 - new, [(e - offset, new)])
    return (new, [(e + offset, 1 - new)])     # hold: new throughout, leaves at e + offset


def timing_deck(b: SeqSpec, corner: str, copies: list[tuple[str, str, int, float]]) -> tuple[str, list[str]]:
    """Setup/hold copies (tag, test, new, offset) plus the clock-to-Q copies."""
    p = _plan(b.kind)
    lines = _head(b, corner, "clock-to-Q, setup and hold", p["clk"])
    meas, expect = [], []
    for tag, test, new, off in copies:
        lines += _copy(b, tag, _scenario(test, new, off, p))
        meas.append(f"meas tran v_{tag} find v(dq_{tag}) at={p['sample']:.6g}")
        expect.append(f"v_{tag}")
    for new in (1, 0):
        tag = f"cq{new}"
        lines += _copy(b, tag, (1 - new, [(p["d_early"], new)]))
        d = "rise" if new else "fall"
        meas.append(f"meas tran tcq_{d} trig v(dclk) val=0 rise=1 td={p['launch'] - 1 * NS:.6g} "
                    f"targ v(dq_{tag}) val=0 {d}=1 td={p['launch'] - 1 * NS:.6g}")
        expect.append(f"tcq_{d}")
    lines += [f".tran 20p {p['stop']:.6g}", ".control", "run", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expect


def function_deck(b: SeqSpec, corner: str, clk, d, samples, stop) -> tuple[str, list[str]]:
    lines = _head(b, corner, "function against the Verilog model, hold-loop gain", clk)
    lines += _copy(b, "f", d)
    # transparent twin for the gain: CLK high, D swept differentially around its common mode
    cm = b.vdd - b.swing / 2
    m = {"D": "gd", "D_N": "gdn", "CLK": "vpwr", "CLK_N": "gclkn", "Q": "gq", "Q_N": "gqn"}
    lines += [f"vgclkn gclkn 0 {b.vdd - b.swing}", "vsw gsw 0 0",
              f"egd gd 0 vol='{cm} + v(gsw) / 2'", f"egdn gdn 0 vol='{cm} - v(gsw) / 2'",
              f"xg {' '.join(_power(p) or m[p] for p in b.ports)} {b.cell}",
              f"xgl {' '.join(_power(p) or {'D': 'gq', 'D_N': 'gqn', 'Q': 'glq', 'Q_N': 'glqn'}.get(p, m[p]) for p in b.ports)} {b.cell}"]
    meas, expect = [], []
    for k, t in enumerate(samples):
        meas.append(f"meas tran s{k} find v(dq_f) at={t:.6g}")
        expect.append(f"s{k}")
    ctl = ["dc vsw -0.4 0.4 0.002", "let g = abs(deriv(v(gq) - v(gqn)))",
           "let gmax = vecmax(g)", "echo MEAS gain $&gmax", "run", *meas]
    expect.append("gain")
    lines += [f".tran 20p {stop:.6g}", ".control", *ctl, "quit", ".endc", ".end"]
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


def narrow(lo: float, hi: float, passes: list[bool]) -> tuple[float, float] | str:
    """Grid over [lo, hi]: the cell between the last fail and the first pass
    after it, or why there is none."""
    xs = [lo + (hi - lo) * i / (len(passes) - 1) for i in range(len(passes))]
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
        for (t, n), (lo, hi) in ranges.items():
            for i in range(GRID):
                copies.append((f"{t[0]}{n}_{i}", t, n, lo + (hi - lo) * i / (GRID - 1)))
        text, expect = timing_deck(b, corner, copies)
        r = run(text, work / f"seq_{corner}", f"{b.cell}_r{rnd}", expect)
        secs += r.seconds
        if not r.ok:
            return [f"round {rnd}: {r.message}"], figs, secs
        if rnd == 0:
            figs.update({k: r.measures[k] for k in ("tcq_rise", "tcq_fall")})
        for (t, n), (lo, hi) in list(ranges.items()):
            ok = []
            for i in range(GRID):
                v = r.measures[f"v_{t[0]}{n}_{i}"]
                ok.append(v >= b.swing_min if n else v <= -b.swing_min)
            res = narrow(lo, hi, ok)
            if isinstance(res, str):
                return [f"{t} (D {'rising' if n else 'falling'}): {res}"], figs, secs
            ranges[(t, n)] = res
    for t in ("setup", "hold"):
        figs[t] = max(ranges[(t, n)][1] for n in (1, 0))   # the first passing offset, worst polarity
    figs["tcq"] = max(figs["tcq_rise"], figs["tcq_fall"])
    figs["resolution"] = max(hi - lo for lo, hi in ranges.values())
    return problems, figs, secs


def run_corner(spec, pex: Path, corner: str, work: Path, tpl) -> tuple[bool, list[str], float, dict]:
    """Every sequential check of one cell at one corner: (ok, problems, seconds, figures)."""
    from nac130 import verilog
    from . import magic, ngspice
    m = tpl["mcml"]
    b = SeqSpec(cell=spec.name, kind=kind(spec.name), ports=magic.subckt_ports(pex, spec.name),
                netlist=str(pex), vdd=tpl.num("library", "vdd"), rfn=m["ideal_rfn"], rfp=m["ideal_rfp"],
                swing=m["swing_target"], swing_min=m["swing_min"], gain_min=m["gain_min"],
                temperature=m["temperature"])
    clk, d, samples, stop = function_stimulus(spec.name)
    model = model_samples(b, verilog.module(spec), clk, d, samples)
    text, expect = function_deck(b, corner, clk, d, samples, stop)
    r = ngspice.run(text, work / f"seq_{corner}", f"{spec.name}_fn", expect=expect)
    if not r.ok:
        return False, [r.message], r.seconds, {}
    problems, figs = judge_function(b, r.measures, model)
    figs["gain"] = r.measures["gain"]
    if figs["gain"] < b.gain_min:
        problems.append(f"hold-loop gain {figs['gain']:.2f} < {b.gain_min}")
    if figs.get("swing", 0) < b.swing_min:
        problems.append(f"swing {figs.get('swing', 0):.3f} V < {b.swing_min} V")
    p2, f2, secs = setup_hold(b, corner, work, lambda t, w, n, e: ngspice.run(t, w, n, expect=e))
    return not (problems or p2), problems + p2, r.seconds + secs, {**figs, **f2}
