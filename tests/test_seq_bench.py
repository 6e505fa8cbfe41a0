"""The sequential bench's pieces that need no simulator: the stimulus against
the Verilog model (iverilog), the setup/hold multisection and the deck."""
from __future__ import annotations

import pytest

from nac130 import cells, verilog
from signoff import seq_bench as sb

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
    xs = sb.grid(0.0, 9.0, True)
    assert sb.narrow(xs, [False] * 4 + [True] * 6, True) == (3.0, 4.0)
    # a lone early pass (noise) does not hide the later fail
    assert sb.narrow(xs, [False, True, False, False, True] + [True] * 5, True) == (3.0, 4.0)
    assert "passes over the whole range" in sb.narrow(xs, [True] * 10, True)
    assert "fails up to" in sb.narrow(xs, [True] * 9 + [False], True)
    inner = sb.grid(3.0, 4.0, False)
    assert 3.0 < inner[0] and inner[-1] < 4.0
    # bracket ends are known fail (low) and pass (high)
    lo, hi = sb.narrow(inner, [True] * 10, False)
    assert lo == pytest.approx(3.0) and hi == pytest.approx(inner[0])
    lo, hi = sb.narrow(inner, [False] * 10, False)
    assert lo == pytest.approx(inner[-1]) and hi == pytest.approx(4.0)


@pytest.mark.parametrize("kind", ["latch", "dff"])
def test_timing_deck_places_d_edges_around_the_capturing_edge(kind):
    b = _spec(kind)
    plan = sb._plan(kind)
    copies = [("s1_0", "setup", 1, 0.2e-9), ("h0_0", "hold", 0, -0.1e-9)]
    text, expect = sb.timing_deck(b, "tt", copies)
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
