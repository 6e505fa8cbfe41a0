"""Views (issue 6): LEF, Liberty, Verilog regenerate to the committed files;
an independent bench agrees with the Liberty tables; OpenSTA reads and uses
both Liberty files cleanly."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from nac130.charlib import CharError, libparse
from nac130.charlib.cellinfo import info
from nac130.charlib.config import CORNERS, DELAY_TH, REGEN_RTOL
from nac130.charlib.run import characterise_library, levels
from nac130.charlib import stanet
from nac130 import cells, lef, template, verilog
from nac130.signoff import magic, ngspice

REPO = template.REPO
LIB = REPO / "lib"
BUILD = REPO / "build" / "views_test"
INDEPENDENT_TOL = 0.10       # independent bench vs table interpolation


@pytest.fixture(scope="session")
def regenerated() -> Path:
    """Liberty files regenerated from scratch into build/ (one full charlib run)."""
    out = BUILD / "lib"
    characterise_library(out, BUILD / "charlib", jobs=2)
    return out


# ------------------------------------------------------------------ LEF / Verilog
def test_lef_regenerates_byte_identical():
    assert (LIB / "nac130.lef").read_text() == lef.library()


def test_lef_has_every_cell_and_the_site():
    text = (LIB / "nac130.lef").read_text()
    assert "SITE nac130_site" in text and "SIZE 0.460 BY 4.080 ;" in text
    for name in cells.ALL:
        assert f"MACRO {name}\n" in text


def test_verilog_regenerates():
    assert (LIB / "nac130.v").read_text() == verilog.library()


def test_sta_netlist_is_current_and_uses_every_logic_cell():
    text = (REPO / "tests" / "cases" / "views" / "views_top.v").read_text()
    assert text == stanet.netlist()
    for s in cells.logic():
        assert re.search(rf"^\s*{s.name} ", text, re.M), s.name


# ------------------------------------------------------------------ Liberty
@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_regenerates_within_tolerance(regenerated, corner):
    committed = (LIB / f"nac130_{corner}.lib").read_text()
    fresh = (regenerated / f"nac130_{corner}.lib").read_text()
    diffs = libparse.compare(committed, fresh, REGEN_RTOL)
    assert not diffs, "\n".join(diffs[:20])


def test_regeneration_check_catches_a_halved_delay(regenerated):
    text = (LIB / "nac130_tt.lib").read_text()
    m = re.search(r'cell_rise \("[^"]+"\) \{.*?values \( \\\n\s*"([-0-9.e+]+)', text, re.S)
    assert m, "no cell_rise table in the committed Liberty"
    v = float(m.group(1))
    bad = text[:m.start(1)] + f"{v / 2:.6g}" + text[m.end(1):]
    diffs = libparse.compare(bad, (regenerated / "nac130_tt.lib").read_text(), REGEN_RTOL)
    assert diffs and any(f"{v / 2:g}" in d for d in diffs)


def test_liberty_cells_and_pins():
    lib = libparse.read(LIB / "nac130_tt.lib")
    for name, spec in cells.ALL.items():
        c = lib.one("cell", name)
        assert float(c.attrs["area"]) > 0
        assert {g.args[0] for g in c.find("pg_pin")} >= {"VPWR", "VGND"}
        for p in getattr(spec, "inputs", ()):
            assert float(c.one("pin", p).attrs["capacitance"]) > 0, (name, p)
        for t, comp in getattr(spec, "pairs", ()):
            assert c.one("pin", t).attrs["complementary_pin"] == comp
        if spec.family == "mcml":
            assert float(c.attrs["cell_leakage_power"]) > 1000   # the tail current, nW


# ------------------------------------------------------------------ independent bench
def _independent_delay(name: str, related: str, output: str, sense: str, side: dict[str, int],
                       slew: float, load: float, work: Path) -> float:
    """One PWL edge on `related` (complement mirrored), every output loaded with
    `load` pF; delay (ns) from the input's 50 % to the output's 50 % of its own
    settled swing.  Written here, independent of nac130.charlib.deck."""
    spec = cells.get(name)
    tpl = template.default()
    lv = levels(spec.family, CORNERS["tt"], tpl, any(t in spec.inputs for t, _ in spec.pairs))
    pex = BUILD / "charlib" / "pex" / name / f"{name}_pex.spice"
    ports = magic.subckt_ports(pex, name)
    comp = {t: c for t, c in spec.pairs}
    ramp = slew / 0.6 * 1e-9            # 20-80 % slew -> full ramp
    t0, t1 = 1e-9, 1e-9 + ramp
    src = []
    drives = {related: (lv.lo, lv.hi)}
    for q, v in side.items():                   # other inputs hold the arc's side state
        drives[q] = (lv.hi, lv.hi) if v else (lv.lo, lv.lo)
    for t, c in list(drives.items()):
        if t in comp:                           # complements mirror their true pin
            drives[comp[t]] = (lv.lo + lv.hi - c[0], lv.lo + lv.hi - c[1])
    for p in spec.inputs:
        a, b = drives.get(p, (lv.lo, lv.lo))
        src.append(f"V{p} {p.lower()} 0 PWL(0 {a} {t0:.6g} {a} {t1:.6g} {b})")
    node = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", "RFN": "rfn", "RFP": "rfp"}
    x = " ".join(node.get(p, p.lower()) for p in ports)
    o = output.lower()
    up = sense == "positive_unate"
    tend = 1e-9 + ramp + 12e-9
    text = "\n".join([
        "* independent single-point bench", ngspice.model_lib_line("tt"), f".include {pex}",
        ".temp 25", f"Vdd vdd 0 {lv.vdd}", f"Vrfn rfn 0 {lv.rfn}", f"Vrfp rfp 0 {lv.rfp}", *src,
        f"X1 {x} {name}", *[f"C{q} {q.lower()} 0 {load}p" for q in spec.outputs],
        f".tran 1p {tend:.6g}", ".control", "run",
        f"meas tran va find v({o}) at={t0 * 0.9:.6g}", f"meas tran vb find v({o}) at={tend * 0.99:.6g}",
        "let mid = (va + vb) / 2",
        f"meas tran dly trig v({related.lower()}) val={(lv.lo + lv.hi) * DELAY_TH:.6g} rise=1 "
        f"targ v({o}) val=$&mid {'rise' if up else 'fall'}=1",
        "quit", ".endc", ".end"])
    r = ngspice.run(text, work, f"indep_{name}", expect=["dly"])
    assert r.ok, f"{name}: {r.message} (log {r.log})"
    return r.measures["dly"] * 1e9


def _independent_clock_to_q(name: str, slew: float, load: float, work: Path) -> float:
    """Clock-to-Q (ns) of a clocked cell, Q rising: the clock pair rises at 1 ns
    (Q takes D = 0), falls at 3 ns, D goes to 1 at 4 ns, the clock rises again
    at 5 ns; clock pair crossing to Q - Q_N crossing (the Liberty's stated
    definition), both outputs loaded with `load` pF.  A latch is transparent
    from the same edges, a flip-flop captures on them.  Written here,
    independent of nac130.charlib.sequential and nac130.signoff.seq_bench."""
    spec = cells.get(name)
    ck = info(spec).clocked
    tpl = template.default()
    lv = levels(spec.family, CORNERS["tt"], tpl, True)
    pex = BUILD / "charlib" / "pex" / name / f"{name}_pex.spice"
    ports = magic.subckt_ports(pex, name)
    comp = dict(spec.pairs)
    ramp = slew / 0.6 * 1e-9            # 20-80 % slew -> full ramp

    def pwl(edges, v0):                 # edges: [(t, new level 0/1)], v0: level at 0
        lvl = lambda b: lv.hi if b else lv.lo
        pts, v = [(0.0, lvl(v0))], v0
        for t, b in edges:
            pts += [(t, lvl(v)), (t + ramp, lvl(b))]
            v = b
        return " ".join(f"{t:.6g} {u}" for t, u in pts)

    clk = [(1e-9, 1), (3e-9, 0), (5e-9, 1)]
    waves = {ck.enable: (clk, 0), ck.data: ([(4e-9, 1)], 0)}
    src = []
    for t, (edges, v0) in waves.items():
        src.append(f"V{t} {t.lower()} 0 PWL({pwl(edges, v0)})")
        src.append(f"V{comp[t]} {comp[t].lower()} 0 PWL({pwl([(x, 1 - b) for x, b in edges], 1 - v0)})")
    node = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", "RFN": "rfn", "RFP": "rfp"}
    x = " ".join(node.get(p, p.lower()) for p in ports)
    q, qn = ck.q.lower(), comp[ck.q].lower()
    clkp, clkn = ck.enable.lower(), comp[ck.enable].lower()
    text = "\n".join([
        "* independent clock-to-Q bench", ngspice.model_lib_line("tt"), f".include {pex}",
        ".temp 25", f"Vdd vdd 0 {lv.vdd}", f"Vrfn rfn 0 {lv.rfn}", f"Vrfp rfp 0 {lv.rfp}", *src,
        f"X1 {x} {name}", *[f"C{o} {o.lower()} 0 {load}p" for o in spec.outputs],
        f"Edclk dclk 0 {clkp} {clkn} 1", f"Edq dq 0 {q} {qn} 1",
        ".tran 1p 9n", ".control", "run",
        "meas tran before find v(" + q + ") at=4.9n",
        "meas tran dly trig v(dclk) val=0 rise=2 targ v(dq) val=0 rise=1 td=5n",
        "quit", ".endc", ".end"])
    r = ngspice.run(text, work, f"indep_cq_{name}", expect=["dly", "before"])
    assert r.ok, f"{name}: {r.message} (log {r.log})"
    assert r.measures["before"] < (lv.lo + lv.hi) / 2, f"{name}: Q not low before the edge"
    return r.measures["dly"] * 1e9


@pytest.mark.parametrize("name", [s.name for s in cells.logic() if s.inputs])
def test_independent_bench_matches_table(regenerated, name):
    lib = libparse.read(LIB / "nac130_tt.lib")
    c = lib.one("cell", name)
    # the first arc of the first output (an input pin's timing groups are setup/hold checks)
    pin = next(p for p in c.find("pin") if p.attrs.get("direction") == "output" and p.find("timing"))
    arc = pin.find("timing")[0]
    sense = arc.attrs["timing_sense"]
    rel = arc.attrs["related_pin"]
    if arc.attrs.get("timing_type") == "rising_edge":     # a flip-flop: clock to Q, Q rising
        table = arc.one("cell_rise")
        i1, i2, _ = libparse.table(table)
        slew, load = (i1[0] + i1[1]) / 2, (i2[1] + i2[2]) / 2
        want = libparse.lookup(table, slew, load)
        got = _independent_clock_to_q(name, slew, load, BUILD / "independent")
        assert abs(got - want) / want <= INDEPENDENT_TOL, f"{name}: bench {got:.4f} ns vs table {want:.4f} ns"
        return
    # the side state the arc is defined for (unate arcs: the first sensitising one)
    side = next(a.side for a in info(cells.get(name)).arcs
                if (a.related, a.output, a.sense, a.when) == (rel, pin.args[0], sense, arc.attrs.get("when", "")))
    table = arc.one("cell_rise" if sense == "positive_unate" else "cell_fall")
    i1, i2, _ = libparse.table(table)
    slew, load = (i1[0] + i1[1]) / 2, (i2[1] + i2[2]) / 2   # off the grid
    want = libparse.lookup(table, slew, load)
    got = _independent_delay(name, rel, pin.args[0], sense, dict(side), slew, load,
                             BUILD / "independent")
    assert abs(got - want) / want <= INDEPENDENT_TOL, f"{name}: bench {got:.4f} ns vs table {want:.4f} ns"


# ------------------------------------------------------------------ OpenSTA
def _sta(libs: list[Path], tmp_path: Path) -> str:
    net = REPO / "tests" / "cases" / "views" / "views_top.v"
    script = tmp_path / "sta.tcl"
    script.write_text("\n".join([*(f"read_liberty {l}" for l in libs), f"read_verilog {net}",
                                 f"link_design {stanet.TOP}",
                                 # latches are clocked from the netlist's clock port
                                 f"create_clock -name vclk -period 10 [get_ports {stanet.CLOCK}]"
                                 if re.search(rf"\binput {stanet.CLOCK};", net.read_text())
                                 else "create_clock -name vclk -period 10",
                                 "set_input_delay 0 -clock vclk [all_inputs -no_clocks]",
                                 "set_output_delay 0 -clock vclk [all_outputs]",
                                 "set_input_transition 0.1 [all_inputs]", "set_load 0.005 [all_outputs]",
                                 "report_checks -path_delay max -group_path_count 100 -digits 4",
                                 'puts "STA_DONE"', "exit"]) + "\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    return r.stdout + r.stderr


@pytest.mark.parametrize("libs", [["tt"], ["ss"], ["tt", "ss"]])
def test_opensta_reads_liberty_cleanly_and_times(libs, tmp_path):
    out = _sta([LIB / f"nac130_{c}.lib" for c in libs], tmp_path)
    bad = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    assert not bad, "\n".join(bad)
    assert "STA_DONE" in out and "slack (MET)" in out
    for s in cells.logic():
        if s.inputs:
            assert f"({s.name})" in out, f"{s.name} on no timed path"


def test_opensta_output_check_sees_a_broken_liberty(tmp_path):
    """The parse above really catches problems: a broken file gives an error line."""
    bad = tmp_path / "bad.lib"
    bad.write_text((LIB / "nac130_tt.lib").read_text().replace("timing_sense : negative_unate;",
                                                               "timing_sense negative_unate;", 1))
    out = _sta([bad], tmp_path)
    assert re.search(r"\b(warning|error)\b", out, re.I)


# ------------------------------------------------------------------ bad input
def test_missing_liberty_is_one_line_error(tmp_path):
    with pytest.raises(CharError, match=str(tmp_path / "none.lib")):
        libparse.read(tmp_path / "none.lib")


def test_compare_hd_missing_kit_file_is_one_line(tmp_path):
    r = subprocess.run([sys.executable, "-m", "nac130.charlib.compare_hd", "--hd-lib", str(tmp_path / "x.lib"),
                        "--out", str(tmp_path / "r.md")], capture_output=True, text=True,
                       env={**__import__("os").environ, "PYTHONPATH": str(REPO / "src")})
    assert r.returncode != 0
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and str(tmp_path / "x.lib") in err[0] and "Traceback" not in r.stderr


def test_compare_hd_stimulus_sensitises_output():
    """The hd stimulus comes from the Liberty function: mux2 select low pulses A0,
    xor2 follows ours' side state; an insensitive function is an error."""
    from nac130.charlib import compare_hd
    kit = compare_hd._kit("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")     # under nac130.signoff.tools.kit_dir()
    assert kit.is_file(), f"the kit's sky130_fd_sc_hd tt Liberty is missing: {kit}"
    text = kit.read_text()
    mux = compare_hd._hd_cell(text, "sky130_fd_sc_hd__mux2_1")
    assert compare_hd.hd_stimulus(mux, "A0") == ("A0", "X", {"A1": 0, "S": 0}, True)
    assert compare_hd.hd_stimulus(mux, "S")[2] in ({"A0": 0, "A1": 1}, {"A0": 1, "A1": 0})
    xor = compare_hd._hd_cell(text, "sky130_fd_sc_hd__xor2_1")
    assert compare_hd.hd_stimulus(xor, "A", {"B": 1}) == ("A", "X", {"B": 1}, False)
    assert compare_hd._lib_function("A ^ B'", {"A": 1, "B": 1}) == 1
    assert compare_hd._lib_function("!(A+B) C", {"A": 0, "B": 0, "C": 1}) == 1
    const = libparse.parse('cell (c) { pin (A) { direction : "input"; } '
                           'pin (X) { direction : "output"; function : "A | !A"; } }')
    with pytest.raises(CharError, match="sensitive to no input"):
        compare_hd.hd_stimulus(const, "A")


def test_compare_hd_edge_energy_subtracts_static_and_fails_on_missing():
    """Dynamic energy = VDD x (charge in the window - settled current x window); a
    missing or non-finite measure is an error, never a zero."""
    from nac130.charlib import compare_hd
    lines, names = compare_hd.energy_measures(3)
    assert len(lines) == len(names) and all(any(n in ln for ln in lines) for n in names)
    assert any("integ i3" in ln for ln in lines)
    w_r = compare_hd.T_FALL - compare_hd.T_RISE
    w_f = compare_hd.T_STOP - compare_hd.T_FALL
    # 10 uA static plus 10 fC extra on the rising edge, nothing extra on the falling one
    m = {"qr3": 10e-6 * w_r * 1e-9 + 10e-15, "ir3": 10e-6, "qf3": 10e-6 * w_f * 1e-9, "if3": 10e-6}
    (er, sr), (ef, sf) = compare_hd.edge_energies(m, 3, 1.8)
    assert er == pytest.approx(18.0, rel=1e-9) and ef == pytest.approx(0.0, abs=1e-9)
    assert sr == pytest.approx(1.8 * 10e-6 * w_r * 1e-9 * 1e15, rel=1e-12)
    for key in ("qr3", "if3"):
        with pytest.raises(CharError, match=key):
            compare_hd.edge_energies({k: v for k, v in m.items() if k != key}, 3, 1.8)
    with pytest.raises(CharError, match="qf3"):
        compare_hd.edge_energies({**m, "qf3": float("nan")}, 3, 1.8)
