"""naclint readers: the kit's sky130_fd_sc_hd views (read from $PDK_ROOT) and small cases."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from naclint import rules as nrules
from naclint.errors import InputError
from naclint.readers import gds, layers, lef, liberty, spice, techlef
from nac130.signoff.tools import kit_dir

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
KIT = kit_dir() / "libs.ref" / "sky130_fd_sc_hd"
CASES = Path(__file__).parent / "cases" / "naclint"


@pytest.fixture(scope="module")
def tech():
    return techlef.read(KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef")


def test_techlef_kit(tech):
    assert tech.grid == 0.005 and tech.dbu_per_um == 1000
    li, m1, m2 = tech.layer("li1"), tech.layer("met1"), tech.layer("met2")
    assert li.pitch == (0.46, 0.34) and li.offset == (0.23, 0.17) and li.direction == "VERTICAL"
    assert m1.pitch == (0.34, 0.34) and m1.width == 0.14 and m1.spacing == 0.14
    assert m2.direction == "VERTICAL" and m2.offset == (0.23, 0.23)
    assert tech.cut_between("li1", "met1") == "mcon"
    assert tech.layer("mcon").enclosure_above == (0.03, 0.06)
    assert "M1M2_PR" in tech.vias and tech.sites["unithd"] == (0.46, 2.72)


def test_lef_kit(tech):
    cells = lef.read(KIT / "lef" / "sky130_fd_sc_hd.lef", set(tech.layers))
    inv = cells["sky130_fd_sc_hd__inv_1"]
    assert inv.size == (1.38, 2.72) and inv.cls == "CORE" and inv.site == "unithd"
    assert inv.pins["A"].direction == "input" and inv.pins["Y"].direction == "output"
    assert inv.pins["VGND"].use == "ground"
    assert not inv.pins["Y"].shapes["li1"].is_empty() and not inv.obs["li1"].is_empty()
    assert inv.boundary.width() == 1380


def test_liberty_kit():
    cells = liberty.read(KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    inv = cells["sky130_fd_sc_hd__inv_1"]
    assert inv.area == pytest.approx(3.7536)
    assert inv.pins["A"].direction == "input" and inv.pins["VPWR"].use == "primary_power"


def test_cdl_kit():
    cells = spice.read([KIT / "cdl" / "sky130_fd_sc_hd.cdl"])
    inv = cells["sky130_fd_sc_hd__inv_1"]
    assert inv.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inv.pins["Y"].direction == "output"
    assert sorted((d.kind, d.g) for d in inv.devices) == [("n", "A"), ("p", "A")]


def test_small_cases(tech):
    c = lef.read(CASES / "small.lef", set(tech.layers))["tiny_buf"]
    assert c.size == (0.92, 4.08) and set(c.pins) == {"A", "Z"} and c.pins["A"].line == 9
    assert c.pins["Z"].shapes["li1"].bbox().left == 605
    L = liberty.read(CASES / "small.lib")["tiny_buf"]
    assert L.area == 3.7536 and L.complements == {"A": "A_N"} and L.pins["Z"].direction == "output"
    S = spice.read([CASES / "small.spice"])["tiny_buf"]
    assert S.pins["A"].direction == "input" and len(S.devices) == 2 and S.devices[0].line == 4


@pytest.mark.parametrize("reader,name,needle", [
    ("lef", "bad_end.lef", "bad_end.lef:16: END B does not close PIN A"),
    ("lef", "unknown_layer.lef", "unknown_layer.lef:13: unknown layer 'li9'"),
    ("lef", "bad_size.lef", "bad_size.lef:7: malformed SIZE"),
    ("lib", "bad.lib", "bad.lib:10: group pin(Z) opened at line 10 is never closed"),
    ("lib", "bad_attr.lib", "bad_attr.lib:6: expected ':' or '(' after 'area'"),
    ("spice", "bad.spice", "bad.spice:1: .subckt tiny_buf (line 1) has no .ends"),
])
def test_bad_inputs_name_file_and_line(tech, reader, name, needle):
    with pytest.raises(InputError) as e:
        if reader == "lef":
            lef.read(CASES / name, set(tech.layers))
        elif reader == "lib":
            liberty.read(CASES / name)
        else:
            spice.read([CASES / name])
    assert needle in str(e.value) and "\n" not in str(e.value)


def test_truncated_and_missing_gds(tmp_path):
    src = CASES.parents[2] / "build" / "gds" / "nac130.gds"
    data = src.read_bytes() if src.exists() else b"\x00\x06\x00\x02\x02\x58" + b"\x00" * 40
    bad = tmp_path / "cut.gds"
    bad.write_bytes(data[: len(data) // 2])
    with pytest.raises(InputError, match="cut.gds: cannot read GDS"):
        gds.read(bad)
    with pytest.raises(InputError, match="nope.gds: GDS file not found"):
        gds.read(tmp_path / "nope.gds")


def test_kit_rules_from_kit_files(tech):
    deck = nrules.parse_deck(nrules.default_deck())
    assert deck["nwell.1"].value == 0.84 and deck["nwell.2a"].value == 1.27
    assert deck["nsdm.1"].line and "sky130A_mr.drc" in deck["nsdm.1"].source
    mg = nrules.parse_magic(nrules.default_magic())
    assert mg["nwell_enc_pdiff"].value == pytest.approx(0.18)
    assert mg["implant_enc_diff"].value == pytest.approx(0.125)
    t = layers.load()
    assert t.gds("li1", "pin") == (67, 16) and t.gds("prBoundary", "boundary") == (235, 4)


def test_missing_rule_is_an_error_naming_the_file(tmp_path):
    f = tmp_path / "deck.drc"
    f.write_text("# empty deck\n")
    r = nrules.Rules(techlef.read(KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"), None,
                     nrules.parse_deck(f), f, {}, tmp_path / "m.tech")
    with pytest.raises(InputError, match="deck.drc: rule nwell.1 not found"):
        r.width_space("nwell")
    with pytest.raises(InputError, match="m.tech: rule nwell_enc_pdiff not found"):
        r.magic_rule("nwell_enc_pdiff")
