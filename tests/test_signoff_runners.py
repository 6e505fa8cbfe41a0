"""Tests for the signoff runners (Magic, KLayout deck, netgen, ngspice).

Inputs are built at test time with klayout.db on SKY130 GDS layers.
"""

from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from nac130.signoff import klayout_deck, magic, netgen, ngspice
from nac130.signoff.tools import ToolError, kit_dir, run_tool

PDK_ROOT = os.environ.setdefault("PDK_ROOT", "/opt/pdk")

# The sign-off tools are part of the machine: a missing one fails, never skips.
@pytest.fixture(autouse=True, scope="module")
def _tools_present():
    missing = [t for t in ("magic", "klayout", "netgen", "ngspice") if shutil.which(t) is None]
    assert not missing, f"sign-off tools missing from PATH: {missing}"
    kit_dir()       # ToolError naming the kit and its folder when $PDK_ROOT/$PDK is not there


# ---------------------------------------------------------------- GDS builders
class _Cell:
    """Tiny helper to draw boxes and pin labels in micrometres."""

    def __init__(self, top: str) -> None:
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(top)

    def box(self, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float) -> None:
        self.cell.shapes(self.ly.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    def pin(self, layer: tuple[int, int], text: str, x: float, y: float) -> None:
        """Pin shape plus text on a .pin layer (Magic makes these ports)."""
        self.box(layer, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        self.cell.shapes(self.ly.layer(*layer)).insert(
            kdb.DText(text, kdb.DTrans(kdb.DVector(x, y))))

    def write(self, path: Path) -> Path:
        self.ly.write(str(path))
        return path


MET1, MET2, LI1 = (68, 20), (69, 20), (67, 20)
MET1_PIN, LI1_PIN = (68, 16), (67, 16)
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, PRBND = (93, 44), (94, 20), (235, 4)


def metal_gds(path: Path, gap: float) -> Path:
    """Two 1x1 um met1 squares ``gap`` um apart plus a met2 square."""
    c = _Cell("METAL")
    c.box(MET1, 0, 0, 1, 1)
    c.box(MET1, 1 + gap, 0, 2 + gap, 1)
    c.box(MET2, 0, 2, 1, 3)
    c.box(PRBND, -0.5, -0.5, 3, 3.5)
    return c.write(path)


def nfet_gds(path: Path) -> Path:
    """One hand-drawn nfet W=0.42 L=0.15 with D/G/S and a tap (VSUB).

    Diff 0.75 x 0.42 crossed by a 0.15 poly gate, nsdm enclosure 0.125,
    diff licons 0.07 from the gate, poly contact 0.28 above the diff under
    npc, a p-tap 0.36 left of the diff under psdm, li1 over every licon.
    """
    c = _Cell("NFET")
    c.box(DIFF, 0, 0, 0.75, 0.42)
    c.box(NSDM, -0.125, -0.125, 0.875, 0.545)
    c.box(POLY, 0.30, -0.13, 0.45, 0.62)          # gate, 0.13 end cap
    c.box(POLY, 0.24, 0.62, 0.51, 0.95)           # contact pad
    c.box(NPC, 0.19, 0.60, 0.56, 0.97)
    for x0 in (0.06, 0.52):                       # source / drain contacts
        c.box(LICON, x0, 0.125, x0 + 0.17, 0.295)
        c.box(LI1, x0, 0.045, x0 + 0.17, 0.375)
    c.box(LICON, 0.29, 0.70, 0.46, 0.87)          # poly contact
    c.box(LI1, 0.29, 0.62, 0.46, 0.95)
    c.box(TAP, -0.70, 0, -0.36, 0.42)             # substrate tap
    c.box(PSDM, -0.825, -0.125, -0.235, 0.545)
    c.box(LICON, -0.615, 0.125, -0.445, 0.295)
    c.box(LI1, -0.615, 0.045, -0.445, 0.375)
    c.box(PRBND, -0.9, -0.2, 1.0, 1.1)
    for name, x, y in (("S", 0.145, 0.21), ("D", 0.605, 0.21),
                       ("G", 0.375, 0.785), ("VSUB", -0.53, 0.21)):
        c.pin(LI1_PIN, name, x, y)
    return c.write(path)


def wire_gds(path: Path) -> Path:
    """A met1 wire with labelled ends B (right) and A (left)."""
    c = _Cell("WIRE")
    c.box(MET1, 0, 0, 3, 0.3)
    c.pin(MET1_PIN, "B", 2.8, 0.15)
    c.pin(MET1_PIN, "A", 0.2, 0.15)
    return c.write(path)


@pytest.fixture(scope="module")
def nfet_netlist(tmp_path_factory) -> Path:
    """LVS netlist of the hand-drawn nfet (extracted once per module)."""
    d = tmp_path_factory.mktemp("nfet")
    res = magic.extract(nfet_gds(d / "nfet.gds"), "NFET", d / "work", parasitic=False)
    assert res.ok, res.message
    return res.spice


# ---------------------------------------------------------------- Magic DRC
def test_magic_drc_clean(tmp_path: Path) -> None:
    res = magic.drc(metal_gds(tmp_path / "m.gds", 1.0), "METAL", tmp_path / "w")
    assert res.ok, (res.message, res.details)
    assert res.errors == 0 and res.details == {}
    assert res.log is not None and res.log.is_file()


def test_magic_drc_met1_spacing(tmp_path: Path) -> None:
    res = magic.drc(metal_gds(tmp_path / "m.gds", 0.10), "METAL", tmp_path / "w")
    assert not res.ok
    assert res.errors > 0
    assert any("met1.2" in rule for rule in res.details), res.details


def test_magic_drc_nfet_clean(tmp_path: Path) -> None:
    res = magic.drc(nfet_gds(tmp_path / "n.gds"), "NFET", tmp_path / "w")
    assert res.ok, res.details


def test_magic_missing_cell_fails(tmp_path: Path) -> None:
    res = magic.drc(metal_gds(tmp_path / "m.gds", 1.0), "NOSUCH", tmp_path / "w")
    assert not res.ok
    assert "not found" in res.message


def test_magic_missing_gds_fails(tmp_path: Path) -> None:
    res = magic.drc(tmp_path / "absent.gds", "X", tmp_path / "w")
    assert not res.ok and "not found" in res.message


# ---------------------------------------------------------------- KLayout deck
def test_klayout_deck_clean_and_dirty(tmp_path: Path) -> None:
    clean = klayout_deck.run_deck(metal_gds(tmp_path / "c.gds", 1.0), "METAL", tmp_path / "wc")
    assert clean.ok, (clean.message, clean.details)
    assert clean.errors == 0
    dirty = klayout_deck.run_deck(metal_gds(tmp_path / "d.gds", 0.10), "METAL", tmp_path / "wd")
    assert not dirty.ok
    assert dirty.errors > 0
    assert dirty.details.get("m1.2", 0) > 0, dirty.details


def test_klayout_deck_wrong_top_fails(tmp_path: Path) -> None:
    res = klayout_deck.run_deck(metal_gds(tmp_path / "c.gds", 1.0), "NOSUCH", tmp_path / "w")
    assert not res.ok
    assert "report" in res.message or "not found" in res.message


def test_read_lyrdb_garbage(tmp_path: Path) -> None:
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("not xml")
    with pytest.raises(ValueError):
        klayout_deck.read_lyrdb(bad)


# ---------------------------------------------------------------- extraction
def test_extract_nfet(nfet_netlist: Path) -> None:
    text = nfet_netlist.read_text()
    dev = [ln for ln in text.splitlines() if "sky130_fd_pr__nfet_01v8" in ln]
    assert len(dev) == 1, text
    assert " w=0.42 " in dev[0] + " " and " l=0.15" in dev[0], dev[0]
    assert sorted(magic.subckt_ports(nfet_netlist, "NFET")) == ["D", "G", "S", "VSUB"]


def test_extract_parasitic_wire(tmp_path: Path) -> None:
    res = magic.extract(wire_gds(tmp_path / "w.gds"), "WIRE", tmp_path / "w", parasitic=True)
    assert res.ok, res.message
    ports = magic.subckt_ports(res.spice, "WIRE")
    # Both labels sit on one net; Magic exports one port per net (seen: "B").
    assert len(ports) == 1 and ports[0] in {"A", "B"}, ports
    assert "C0 " in res.spice.read_text()  # cthresh 0 keeps the wire's C
    assert res.spice.name == "WIRE_pex.spice"


def test_subckt_ports_continuation(tmp_path: Path) -> None:
    sp = tmp_path / "x.spice"
    sp.write_text("* x\n.subckt other a\n.ends\n.SUBCKT cell A B\n+ C\n+ D w=1\n.ends\n")
    assert magic.subckt_ports(sp, "cell") == ["A", "B", "C", "D"]
    with pytest.raises(ValueError):
        magic.subckt_ports(sp, "missing")


# ---------------------------------------------------------------- netgen
def _schematic(path: Path, body: str) -> Path:
    path.write_text(f"* schematic\n.subckt NFET D G S VSUB\n{body}\n.ends\n")
    return path


def test_lvs_match(tmp_path: Path, nfet_netlist: Path) -> None:
    sch = _schematic(tmp_path / "s.spice",
                     "XM1 D G S VSUB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    res = netgen.lvs(nfet_netlist, "NFET", sch, "NFET", tmp_path / "w")
    assert res.ok, res.details
    assert res.errors == 0 and res.report is not None and res.report.is_file()


def test_lvs_wrong_width(tmp_path: Path, nfet_netlist: Path) -> None:
    sch = _schematic(tmp_path / "s.spice",
                     "XM1 D G S VSUB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15")
    res = netgen.lvs(nfet_netlist, "NFET", sch, "NFET", tmp_path / "w")
    assert not res.ok
    assert netgen.PROPERTY_ERRORS in res.details


def test_lvs_wrong_connection(tmp_path: Path, nfet_netlist: Path) -> None:
    sch = _schematic(tmp_path / "s.spice",
                     "XM1 D G S G sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    res = netgen.lvs(nfet_netlist, "NFET", sch, "NFET", tmp_path / "w")
    assert not res.ok
    assert res.errors > 0
    assert "Netlists do not match" in res.message


def test_lvs_extra_pin(tmp_path: Path, nfet_netlist: Path) -> None:
    sch = tmp_path / "s.spice"
    sch.write_text("* s\n.subckt NFET D G S VSUB X\n"
                   "XM1 D G S VSUB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    res = netgen.lvs(nfet_netlist, "NFET", sch, "NFET", tmp_path / "w")
    assert not res.ok
    assert "failed pin matching" in res.message


def test_lvs_judge_report() -> None:
    ok, why = netgen.judge_report("Final result: Circuits match uniquely.\n")
    assert ok and not why
    ok, why = netgen.judge_report(
        "Final result: Circuits match uniquely.\nProperty errors were found.\n")
    assert not ok and netgen.PROPERTY_ERRORS in why
    ok, why = netgen.judge_report("Final result: Top level cell failed pin matching.\n")
    assert not ok
    assert netgen.judge_report("")[0] is False


# ---------------------------------------------------------------- ngspice
RC_DECK = """* RC step
V1 in 0 PULSE(0 1 1n 10p 10p 10n 20n)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n
.measure tran tdel TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
{extra}
.control
run
let tau = 1k * 1p
echo MEAS tau $&tau
quit
.endc
.end
"""


def test_ngspice_measure_ok(tmp_path: Path) -> None:
    res = ngspice.run(RC_DECK.format(extra=""), tmp_path, "rc", expect=["tdel", "tau"])
    assert res.ok, res.details
    assert res.measures["tdel"] == pytest.approx(0.693e-9, rel=0.02)  # ln2 * RC
    assert res.measures["tau"] == pytest.approx(1e-9)
    assert (tmp_path / ".spiceinit").is_file()


def test_ngspice_measure_fails(tmp_path: Path) -> None:
    bad = ".measure tran tbad TRIG v(in) VAL=2.5 RISE=1 TARG v(out) VAL=0.5 RISE=1"
    res = ngspice.run(RC_DECK.format(extra=bad), tmp_path, "rc", expect=["tdel", "tbad"])
    assert not res.ok
    assert any("failed!" in d for d in res.details)
    assert "missing measurement: tbad" in res.details


def test_ngspice_missing_expect(tmp_path: Path) -> None:
    res = ngspice.run(RC_DECK.format(extra=""), tmp_path, "rc", expect=["nope"])
    assert not res.ok and res.details == ["missing measurement: nope"]


ABORT_DECK = """* a diode clamp driven by an ideal step: the transient gives up
V1 a 0 pwl(0 0 1n 0 1.0000001n 1e6)
D1 a 0 dmod
.model dmod d is=1e-14
.tran 1p 2n
.control
run
meas tran vmax max v(a) from=0 to=2n
quit
.endc
.end
"""


def test_ngspice_aborted_transient_fails(tmp_path: Path) -> None:
    res = ngspice.run(ABORT_DECK, tmp_path, "abort", expect=["vmax"])
    assert not res.ok
    assert any("too small" in d.lower() or "aborted" in d.lower() for d in res.details), res.details


def test_ngspice_parsers() -> None:
    text = ("tpd_r               =  1.234e-10 targ=  2e-09 trig=  1e-09\n"
            "x = 3.500000e+00\nMEAS foo -2.5\nStack = 0 bytes.\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert ngspice.parse_measures(text) == {"tpd_r": 1.234e-10, "x": 3.5, "foo": -2.5}
    probs = ngspice.find_problems("errors=0\nerror = 0\nError: bad thing\n"
                                  "x failed!\nsimulation error: y\nMEAS my_error 1\n"
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"
                                  "run simulation(s) aborted\n")
    assert probs == ["Error: bad thing", "x failed!", "simulation error: y",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-07", "run simulation(s) aborted"]


def test_model_lib_line(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.delenv("PDK", raising=False)        # unset: the default kit
    assert ngspice.model_lib_line("tt") == \
        f".lib {kit_dir()}/libs.tech/combined/sky130.lib.spice tt"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError, match="kit 'nokit' not found"):
        ngspice.model_lib_line("tt")
    monkeypatch.delenv("PDK")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ToolError):
        ngspice.model_lib_line("tt")


# ---------------------------------------------------------------- tools
def test_missing_tool(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    r = run_tool(["definitely-not-a-tool-xyz"], tmp_path / "x.log")
    assert r.returncode is None and "not found" in r.problem
    monkeypatch.setenv("PATH", str(tmp_path))  # nothing on PATH
    res = ngspice.run(RC_DECK.format(extra=""), tmp_path / "w", "rc")
    assert not res.ok and "not found" in res.message
    d = magic.drc(metal_gds(tmp_path / "m.gds", 1.0), "METAL", tmp_path / "w2")
    assert not d.ok and "not found" in d.message


def test_missing_pdk_root(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT")
    res = magic.drc(metal_gds(tmp_path / "m.gds", 1.0), "METAL", tmp_path / "w")
    assert not res.ok and "PDK_ROOT" in res.message
