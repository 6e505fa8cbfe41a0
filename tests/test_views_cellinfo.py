"""nac130.charlib.cellinfo on synthetic specs: functions and arcs come from the
Verilog model's truth table for any cell, including non-unate ones."""
from __future__ import annotations

import itertools

from nac130.charlib.cellinfo import info
from nac130 import cells
from nac130.charlib.libparse import compare, lookup, parse
from nac130.spec import CellSpec


def _xor() -> CellSpec:
    return CellSpec("t_xor2", "mcml", inputs=("A", "A_N", "B", "B_N"), outputs=("Z", "Z_N"),
                    pairs=(("A", "A_N"), ("B", "B_N"), ("Z", "Z_N")),
                    verilog="assign Z = A ^ B; assign Z_N = ~(A ^ B);")


def _eval(fn: str, env: dict[str, int]) -> int:
    expr = fn.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(expr, {}, {k: bool(v) for k, v in env.items()}))  # noqa: S307 - test-only


def test_xor_function_matches_truth_table():
    ci = info(_xor())
    for a, b in itertools.product((0, 1), repeat=2):
        assert _eval(ci.functions["Z"], {"A": a, "B": b}) == a ^ b
        assert _eval(ci.functions["Z_N"], {"A": a, "B": b}) == 1 - (a ^ b)


def test_xor_arcs_are_conditional_per_sense():
    ci = info(_xor())
    arcs = [(a.related, a.output, a.sense, a.when, a.side) for a in ci.arcs if a.related == "A" and a.output == "Z"]
    assert arcs == [("A", "Z", "negative_unate", "B", (("B", 1),)),
                    ("A", "Z", "positive_unate", "!B", (("B", 0),))]
    assert not any(a.related.endswith("_N") for a in ci.arcs)   # complements are never related pins


def test_unate_arc_has_no_condition():
    s = CellSpec("t_inv", "cmos", inputs=("A",), outputs=("Y",), verilog="assign Y = ~A;")
    (arc,) = info(s).arcs
    assert (arc.sense, arc.when, arc.side) == ("negative_unate", "", ())


def test_tie_cell_has_constant_function_and_no_arcs():
    s = CellSpec("t_hi", "cmos", outputs=("HI",), verilog="assign HI = 1'b1;")
    ci = info(s)
    assert ci.functions == {"HI": "1"} and ci.arcs == []


LIB = '''library (x) { cell ("c") { area : 2; pin ("Y") { timing () {
  cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02");
  values ( "1, 2", \\
           "3, 4"); } } } } }'''


def test_lookup_interpolates_bilinearly():
    t = parse(LIB).one("cell", "c").one("pin", "Y").one("timing").one("cell_rise")
    assert abs(lookup(t, 0.15, 0.015) - 2.5) < 1e-12
    assert abs(lookup(t, 0.1, 0.02) - 2.0) < 1e-12


def test_compare_sees_text_and_number_changes():
    assert compare(LIB, LIB, 1e-3) == []
    assert compare(LIB, LIB.replace('"3, 4"', '"3, 4.01"'), 1e-3)
    assert not compare(LIB, LIB.replace('"3, 4"', '"3, 4.001"'), 1e-3)
    assert compare(LIB, LIB.replace("cell_rise", "cell_fall"), 1e-3)


def test_latch_pins_come_from_the_spec_not_the_x_truth_table():
    """The latch's model holds Q at x while closed; cellinfo gives it the Liberty
    latch state functions and D arcs measured transparent (CLK high)."""
    ci = info(cells.get("nac130_mcml_latch_1"))
    assert (ci.latch.enable, ci.latch.data, ci.latch.q, ci.latch.qn) == ("CLK", "D", "Q", "Q_N")
    assert ci.functions == {"Q": "IQ", "Q_N": "IQN"}
    assert [(a.related, a.output, a.sense, a.side) for a in ci.arcs] == [
        ("D", "Q", "positive_unate", (("CLK", 1),)), ("D", "Q_N", "negative_unate", (("CLK", 1),))]
    assert [p for p, _ in ci.cap_only] == ["CLK"]      # CLK's capacitance is still measured


def test_committed_liberty_has_the_latch_group_and_checks():
    from nac130.charlib.libparse import floats, read, table
    from nac130.template import REPO

    def scalar(g):      # the one value of a `scalar` table
        (v,) = floats(",".join(g.complex["values"]))
        return v
    for corner in ("tt", "ss"):
        c = read(REPO / "lib" / f"nac130_{corner}.lib").one("cell", "nac130_mcml_latch_1")
        g = c.one("latch")
        assert g.args == ["IQ", "IQN"] and (g.attrs["enable"], g.attrs["data_in"]) == ("CLK", "D")
        checks = {t.attrs["timing_type"]: t for t in c.one("pin", "D").find("timing")}
        assert set(checks) == {"setup_falling", "hold_falling"}
        assert all(t.attrs["related_pin"] == "CLK" for t in checks.values())
        su = [scalar(checks["setup_falling"].one(k)) for k in ("rise_constraint", "fall_constraint")]
        assert all(0 < v < 1 for v in su), su            # ns: a positive setup under a clock phase
        for q in ("Q", "Q_N"):
            arcs = {t.attrs["related_pin"]: t for t in c.one("pin", q).find("timing")}
            assert arcs["D"].attrs["timing_type"] == "combinational"
            ck = arcs["CLK"]
            assert (ck.attrs["timing_type"], ck.attrs["timing_sense"]) == ("rising_edge", "non_unate")
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                i1, i2, v = table(ck.one(k))      # NLDM over the same index as the D -> Q arc
                assert (i1, i2) == table(arcs["D"].one(k))[:2] and min(map(min, v)) > 0, (q, k)
                assert all(r[0] < r[-1] for r in v), (q, k)    # slower into a larger load


def test_flip_flop_has_no_combinational_arc_and_an_ff_group():
    """The flip-flop's Liberty: ff group (clocked_on CLK, next_state D), CLK ->
    Q / Q_N rising_edge arcs and setup_rising / hold_rising checks on D, from
    the sequential bench's numbers (here given)."""
    from nac130.charlib import liberty
    from nac130.charlib.config import CORNERS, TABLES
    from nac130.charlib.measure import ArcTables, CellData, Constraint
    from nac130.generate import build
    spec = cells.get("nac130_mcml_dff_1")
    ci = info(spec)
    assert (ci.ff.clock, ci.ff.data, ci.ff.q, ci.ff.qn) == ("CLK", "D", "Q", "Q_N") and ci.latch is None
    assert ci.functions == {"Q": "IQ", "Q_N": "IQN"} and ci.arcs == []
    assert ci.cap_only == [("CLK", (("D", 1),)), ("D", (("CLK", 0),))]
    tb = TABLES[ci.family]
    grid = [[0.3 + 0.1 * i + 0.2 * j for j in range(len(tb.loads))] for i in range(len(tb.slews))]
    d = CellData(ci, CORNERS["tt"], tb, leakage=[({"D": 0, "CLK": 0}, 3600.0)],
                 cap={"CLK": (0.002, 0.002), "D": (0.001, 0.001)},
                 arcs=[ArcTables("CLK", q, "non_unate", "", grid, grid, grid, grid, timing_type="rising_edge")
                       for q in ("Q", "Q_N")],
                 constraints=[Constraint("D", "CLK", "setup_rising", 0.32, 0.24),
                              Constraint("D", "CLK", "hold_rising", -0.23, -0.32)])
    lib = parse("library (x) {\n" + "\n".join(liberty.cell(d, build(spec), spec)) + "\n}\n")
    c = lib.one("cell", "nac130_mcml_dff_1")
    g = c.one("ff")
    assert g.args == ["IQ", "IQN"] and (g.attrs["clocked_on"], g.attrs["next_state"]) == ("CLK", "D")
    assert not c.find("latch")
    checks = {t.attrs["timing_type"] for t in c.one("pin", "D").find("timing")}
    assert checks == {"setup_rising", "hold_rising"}
    for q in ("Q", "Q_N"):
        (arc,) = c.one("pin", q).find("timing")
        assert (arc.attrs["related_pin"], arc.attrs["timing_type"]) == ("CLK", "rising_edge")
