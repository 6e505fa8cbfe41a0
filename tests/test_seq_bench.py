"""The sequential bench's pieces that need no simulator: the stimulus against
the Verilog model (iverilog), the setup/hold multisection and the deck."""
from __future__ import annotations

import pytest

from nac130 import cells, verilog
from nac130.signoff import seq_bench as sb

LATCH = "nac130_mcml_latch_1"


def _spec(kind="latch"):
    return sb.SeqSpec(cell=LATCH, kind=kind, ports=["CLK", "CLK_N", "D", "D_N", "Q", "Q_N", "RFN", "RFP",
                                                   "VGND", "VNB", "VPB", "VPWR"],
                      netlist="/x.spice", vdd=1.8, rfn=0.9, rfp=0.18, swing=0.4, swing_min=0.3,
                      gain_min=1.4, temperature=25.0)


def _level(wave, t):
    v, ev = wave
    for te, bit in ev:
        if te <= t:
            v = bit
    return v


def test_latch_model_follows_d_while_clk_high_and_holds_while_low():
    spec = cells.get(LATCH)
    clk, d, samples, _ = sb.function_stimulus(LATCH)
    model = sb.model_samples(_spec(), verilog.module(spec), clk, d, samples)
    high = low_changes = 0
    held = None
    for t, q in zip(samples, model):
        if _level(clk, t):
            high += 1
            assert q == str(_level(d, t)), f"transparent at {t}: Q={q}"
            held = q
        elif held is not None:
            assert q == held, f"hold broken at {t}"
            low_changes += _level(d, t) != int(held)
    # the stimulus really exercises both: D differs from the held Q while CLK is low
    assert high > 10 and low_changes > 5


def test_narrow_finds_the_bracket_and_says_when_there_is_none():
    n = sb.GRID
    assert n >= 4
    xs = sb.grid(0.0, n - 1.0, True)          # 0, 1, ..., n - 1
    assert xs == pytest.approx([float(k) for k in range(n)])
    assert sb.narrow(xs, [False] * 2 + [True] * (n - 2), True) == (1.0, 2.0)
    # a lone early pass (noise) does not hide the later fail
    assert sb.narrow(xs, [False, True, False] + [True] * (n - 3), True) == (2.0, 3.0)
    assert "passes over the whole range" in sb.narrow(xs, [True] * n, True)
    assert "fails up to" in sb.narrow(xs, [True] * (n - 1) + [False], True)
    inner = sb.grid(1.0, 2.0, False)
    assert 1.0 < inner[0] and inner[-1] < 2.0 and len(inner) == n
    # bracket ends are known fail (low) and pass (high)
    lo, hi = sb.narrow(inner, [True] * n, False)
    assert lo == pytest.approx(1.0) and hi == pytest.approx(inner[0])
    lo, hi = sb.narrow(inner, [False] * n, False)
    assert lo == pytest.approx(inner[-1]) and hi == pytest.approx(2.0)


@pytest.mark.parametrize("kind", ["latch", "dff"])
def test_timing_deck_places_d_edges_around_the_capturing_edge(kind):
    b = _spec(kind)
    plan = sb._plan(kind)
    copies = [("s1_0", "setup", 1, 0.2e-9), ("h0_0", "hold", 0, -0.1e-9)]
    text, expect = sb.timing_deck(b, "tt", copies)
    later, _ = sb.timing_deck(b, "tt", copies, clock_to_q_copies=False)
    assert "cq1" not in later and "tcq_rise" not in later and "v_s1_0" in later
    # clock-to-Q per Q edge, and the 20-80 % transition of each single-ended output in it
    assert expect == ["v_s1_0", "v_h0_0", "tcq_rise", "ttr_q_rise", "ttr_qn_fall",
                      "tcq_fall", "ttr_q_fall", "ttr_qn_rise"]
    e = plan["capture"]
    # setup: D rises (to the captured 1) 0.2 ns before the edge; hold: D leaves 0 at e - 0.1 ns
    assert sb._scenario("setup", 1, 0.2e-9, plan) == (0, [(e - 0.2e-9, 1)])
    assert sb._scenario("hold", 0, -0.1e-9, plan) == (0, [(e - 0.1e-9, 1)])
    assert text.count(f" {LATCH}\n") == 2 * (len(copies) + 2)   # each copy drives a fan-out copy
    # the capturing edge: the latch closes (falls), the flip-flop rises
    assert _level(plan["clk"], e + 1e-12) == (0 if kind == "latch" else 1)
    assert _level(plan["clk"], e - 1e-12) == (1 if kind == "latch" else 0)


DFF = "nac130_mcml_dff_1"
# a flip-flop's slave as extracted: sense pair gated by the master's outputs
# (unnamed nets), hold pair by the ports Q / Q_N, and a master device
_NETLIST = """* extracted
.subckt nac130_mcml_dff_1 VGND VPWR RFN RFP VPB VNB D D_N CLK CLK_N Q Q_N
X0 Q_N a_134_333# a_25_1# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_25_1# a_63_158# Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Q_N Q a_26_1# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a_26_1# Q_N Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Q RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1
X5 a_452_158# D_N a_134_333# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def test_flip_flop_master_outputs_are_the_slave_sense_gates(tmp_path):
    net = tmp_path / "ff.spice"
    net.write_text(_NETLIST)
    assert sb.master_outputs(str(net), DFF) == ("a_134_333#", "a_63_158#")
    probe = sb.write_probe(str(net), DFF, tmp_path / "probe.spice")
    head = [ln for ln in probe.read_text().splitlines() if ln.startswith(".subckt")]
    assert head == [f".subckt {DFF}{sb.PROBE} VGND VPWR RFN RFP VPB VNB D D_N CLK CLK_N Q Q_N "
                    "a_134_333# a_63_158#"]
    # a second unnamed gate on Q_N's drains: no single master output to expose
    net.write_text(_NETLIST.replace("X2 Q_N Q a_26_1#", "X2 Q_N a_9_9# a_26_1#"))
    with pytest.raises(ValueError, match="2 non-port gates drive Q_N"):
        sb.master_outputs(str(net), DFF)


def test_flip_flop_gain_deck_measures_each_latch_on_the_probe():
    """Master transparent (CLK low) with D swept, M - M_N observed; slave
    transparent (CLK high) with M / M_N driven by the sweep, Q - Q_N observed."""
    b = sb.SeqSpec(**{**vars(_spec("dff")), "cell": DFF})
    clk, d, samples, stop = sb.function_stimulus(DFF)
    text, expect = sb.function_deck(b, "tt", clk, d, samples, stop, "/w/probe.spice")
    assert expect[-2:] == ["gain_master", "gain_slave"] and "gain" not in expect
    assert ".include /w/probe.spice" in text
    lines = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln[:3] in ("xgm", "xgs")}
    order = b.ports + ["M", "M_N"]
    xgm, xgs = (dict(zip(order, lines[k][1:-1])) for k in ("xgm", "xgs"))
    assert lines["xgm"][-1] == lines["xgs"][-1] == DFF + sb.PROBE
    assert (xgm["CLK"], xgm["CLK_N"], xgm["D"], xgm["M"]) == ("gclkl", "vpwr", "gd", "gm")
    assert (xgs["CLK"], xgs["CLK_N"], xgs["M"], xgs["M_N"]) == ("vpwr", "gclkl", "gd", "gdn")
    assert "echo MEAS gain_master" in text and "v(gm) - v(gmn)" in text and "v(gsq) - v(gsqn)" in text
