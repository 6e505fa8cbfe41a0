"""naclint checks on the clean nac130 library and on damaged copies made by
`naclint.damage` from it: each damage is flagged by its check; clean is clean."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from naclint import damage, library, runner  # noqa: E402
from naclint.checks import ALL, abutment, wells  # noqa: E402
from naclint.checks.differential import EXTRACTED_C  # noqa: E402
from naclint.errors import CheckError, CheckFailure  # noqa: E402
from naclint.readers import spice  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
TEMPLATE = REPO / "src" / "nac130" / "data" / "nac130_template.toml"
CDL = REPO / "cells" / "schematics"
MCML = "nac130_mcml_buf_1"          # point at XOR2/MUX2 too once they exist
NO_PA = ["abutment", "wells", "offgrid", "views", "differential", "bias"]


@pytest.fixture(scope="session")
def clean_gds(tmp_path_factory) -> Path:
    """The clean library, generated from the registry (nac130.cells.ALL)."""
    from nac130 import build, cells
    out = tmp_path_factory.mktemp("naclint") / "nac130.gds"
    names = [n for n in cells.ALL if n in {c.stem for c in CDL.glob("*.spice")}]
    build.write_gds(names, out)
    return out


def lint_run(gds: Path, checks=None, cdl=(CDL,), pex=False, workdir=None, cells=None):
    """(findings, context) of naclint on `gds`; raises CheckError if a check failed on a cell."""
    inp = library.Inputs(gds=gds, cdl=list(cdl), template=TEMPLATE, cells=cells)
    lib, rules, _ = library.load(inp)
    f, ctx, _ = runner.run(lib, rules, checks, workdir or gds.parent / "work", {"pex": pex})
    return f, ctx


def lint(gds: Path, checks=None, cdl=(CDL,), pex=False, workdir=None, cells=None):
    return lint_run(gds, checks, cdl, pex, workdir, cells)[0]


def _output_paired(spec) -> bool:
    return any(t in spec.outputs and f in spec.outputs for t, f in spec.pairs)


def mcml_cells(names) -> set[str]:
    """The registry's MCML cells: family mcml, and converters with an output pair."""
    from nac130 import cells
    return {n for n in names if cells.ALL[n].family == "mcml"
            or (cells.ALL[n].family == "converter" and _output_paired(cells.ALL[n]))}


def assert_every_check_ran(ctx, checks) -> None:
    """Each check ran to completion on every cell it applies to, and says why for
    every other cell, where that reason is true (from the registry)."""
    from nac130 import cells
    names = set(ctx.lib.cell_names)
    for check in checks:
        unaccounted = names - ctx.ran[check] - set(ctx.not_applicable.get(check, {}))
        assert not unaccounted, f"{check} neither ran on these cells nor says why: {sorted(unaccounted)}"
    paired = {n for n in names if cells.ALL[n].pairs}
    with_output_pair = {n for n in paired if _output_paired(cells.ALL[n])}
    # a reason only where it is true: no pairs, or pairs that are all inputs
    want_na = {"differential": names - paired, EXTRACTED_C: paired - with_output_pair}
    got_na = {k: set(v) for k, v in ctx.not_applicable.items() if v}
    assert got_na == {k: v for k, v in want_na.items() if v and k.split(".")[0] in checks}, ctx.not_applicable
    assert ctx.ran[EXTRACTED_C] == with_output_pair
    mcml = mcml_cells(names)
    assert mcml, "no MCML cell in the library"
    for key in ("differential", EXTRACTED_C, "bias"):
        assert mcml <= ctx.ran[key], f"{key} did not run on {sorted(mcml - ctx.ran[key])}"


def damaged(clean: Path, tmp_path: Path, fn, *args) -> Path:
    ly = kdb.Layout()
    ly.read(str(clean))
    fn(ly, *args)
    out = tmp_path / "bad.gds"
    ly.write(str(out))
    return out


def test_clean_library_is_clean(clean_gds):
    """Clean, and clean because every check ran: a broken extraction fails here."""
    assert sorted(NO_PA + ["pin_access"]) == sorted(ALL)
    f, ctx = lint_run(clean_gds, NO_PA, pex=True)
    assert f == [], "\n".join(x.text() for x in f)
    assert ctx.errors == []
    assert_every_check_ran(ctx, NO_PA)


def test_clean_library_pin_access(clean_gds):
    f, ctx = lint_run(clean_gds, ["pin_access"])
    assert f == [], "\n".join(x.text() for x in f)
    assert ctx.ran["pin_access"] == set(ctx.lib.cell_names) and not ctx.not_applicable


def test_no_pex_says_extraction_not_applicable(clean_gds):
    f, ctx = lint_run(clean_gds, ["differential"], pex=False)
    assert f == [] and not ctx.ran[EXTRACTED_C]
    na = ctx.not_applicable[EXTRACTED_C]
    assert mcml_cells(ctx.lib.cell_names) <= {c for c, why in na.items() if "--no-pex" in why}
    assert mcml_cells(ctx.lib.cell_names) <= ctx.ran["differential"]


def _break(monkeypatch, module, name: str, cell: str) -> None:
    """`module.name(ctx, c, ...)` raises ValueError on `cell` (a planted naclint bug)."""
    real = getattr(module, name)

    def broken(ctx, c, *args):
        if c.name == cell:
            raise ValueError("planted failure")
        return real(ctx, c, *args)
    monkeypatch.setattr(module, name, broken)


def test_check_failing_on_a_cell_is_an_error(clean_gds, tmp_path, monkeypatch):
    """The failing cell is an error and not counted as checked; the same check still
    reports the other cells' findings and the run raises only after every check."""
    bad = damaged(clean_gds, tmp_path, damage.nwell_hole, "nac130_mcml_xor2_1", 3.8, 0.2)
    _break(monkeypatch, wells, "check_cell", MCML)
    with pytest.raises(CheckError) as e:
        lint_run(bad, ["wells", "bias"])
    err = e.value
    assert err.errors == [CheckFailure("wells", MCML, "ValueError: planted failure")]
    assert MCML not in err.ctx.ran["wells"] and "nac130_mcml_xor2_1" in err.ctx.ran["wells"]
    assert any(x.cell == "nac130_mcml_xor2_1" and x.check == "wells" for x in err.findings)
    assert err.ctx.ran["bias"] == set(err.ctx.lib.cell_names)       # the next check ran too


def test_check_failing_on_the_library_is_an_error(clean_gds, monkeypatch):
    """A failure outside any one cell's work (abutment's side-by-side comparison):
    an error on the library, and no cell counts as checked by that check."""
    def broken(*args):
        raise KeyError("planted")
    monkeypatch.setattr(abutment, "_side_by_side", broken)
    with pytest.raises(CheckError) as e:
        lint_run(clean_gds, ["abutment", "wells"])
    assert [(x.check, x.cell) for x in e.value.errors] == [("abutment", runner.LIBRARY)]
    assert "KeyError" in e.value.errors[0].cause
    assert not e.value.ctx.ran["abutment"] and e.value.ctx.ran["wells"] == set(e.value.ctx.lib.cell_names)


def test_pin_access_finds_points_on_outputs(clean_gds):
    f = lint(clean_gds, ["pin_access"])
    assert {x.message.split()[1] for x in f} <= {"A", "A_N", "HI", "LO"}   # outputs Y/X/Z/Z_N pass


def test_pin_access_fails_when_minimum_raised(clean_gds):
    inp = library.Inputs(gds=clean_gds, cdl=[CDL], template=TEMPLATE,
                         rules={"naclint.min_pin_access": 50}, rules_source="tests")
    lib, rules, _ = library.load(inp)
    f, _, _ = runner.run(lib, rules, ["pin_access"], clean_gds.parent / "w")
    assert any(x.cell == MCML and "pin Z " in x.message and x.rule == "naclint.min_pin_access" for x in f)


def test_bias_shift_is_one_edge_finding(clean_gds, tmp_path):
    """A bias track moved up: the layer crosses both x-edges off the template, one
    finding under the cell (not one per edge, per check or per neighbour)."""
    bad = damaged(clean_gds, tmp_path, damage.bias_shift, MCML, "RFN", 0.51, 0.26, 0.1, "met2")
    f = lint(bad, ["bias", "abutment"])
    assert len(f) == 1, [x.text() for x in f]
    assert (f[0].cell, f[0].check, f[0].layer) == (MCML, "abutment", "met2")
    assert "crosses both x-edges at y 0.480-0.740" in f[0].message and "nac130_template.toml" in f[0].source


def test_bias_track_gap_flagged_by_bias(clean_gds, tmp_path):
    """A gap inside the cell in the RFN track: the bias check's (the edges are right)."""
    def cut(ly, cell):
        from naclint.readers import layers
        li = ly.layer(*layers.load().gds("met2"))
        c = ly.cell(cell)
        reg = kdb.Region(c.shapes(li))
        c.shapes(li).clear()
        c.shapes(li).insert(reg - kdb.Region(kdb.Box(2000, 300, 2100, 700)))
    bad = damaged(clean_gds, tmp_path, cut, MCML)
    f = lint(bad, ["bias", "abutment"])
    assert [(x.cell, x.check) for x in f] == [(MCML, "bias")], [x.text() for x in f]
    assert "RFN track does not cover" in f[0].message and f[0].x is not None


def test_nwell_pulled_in_is_one_finding(clean_gds, tmp_path):
    """The nwell's right edge 0.1 um inside the cell: one finding, under that cell,
    marked by the gap, naming a neighbour it breaks nwell spacing against (before:
    about 45 findings under 17 cells)."""
    bad = damaged(clean_gds, tmp_path, damage.nwell_edge, "nac130_inv_1", 0.1)
    f = lint(bad)
    assert len(f) == 1, [x.text() for x in f]
    x = f[0]
    assert (x.cell, x.check, x.layer) == ("nac130_inv_1", "abutment", "nwell")
    assert "stops 0.100 um short of the right edge" in x.message and "nothing" not in x.message
    assert "beside nac130_" in x.message and "breaks spacing 1.27 um" in x.message
    assert [m.bbox() for m in x.marker] == [kdb.DBox(1.28, 2.04, 1.38, 4.08)]


def test_nwell_hole_flagged_by_wells(clean_gds, tmp_path):
    bad = damaged(clean_gds, tmp_path, damage.nwell_hole, "nac130_inv_1", 3.8, 0.2)
    f = lint(bad)
    assert [(x.cell, x.check) for x in f] == [("nac130_inv_1", "wells")], [x.text() for x in f]
    assert "nwell missing inside the cell" in f[0].message
    assert [m.bbox() for m in f[0].marker] == [kdb.DBox(0.59, 3.7, 0.79, 3.9)]


def test_pin_off_grid_flagged_by_offgrid(clean_gds, tmp_path):
    bad = damaged(clean_gds, tmp_path, damage.pin_offgrid, "nac130_inv_1", "Y", 0.002)
    f = lint(bad, ["offgrid"])
    assert f and all(x.cell == "nac130_inv_1" and x.rule == "MANUFACTURINGGRID" for x in f)
    assert "sky130_fd_sc_hd__nom.tlef" in f[0].source


def test_pin_off_track_flagged_by_offgrid():
    """A LEF pin on the grid but beside the li1 x-tracks (small committed case)."""
    cases = REPO / "tests" / "cases" / "naclint"
    for name, bad in (("small.lef", False), ("offtrack.lef", True)):
        lib, rules, _ = library.load(library.Inputs(lef=cases / name, template=TEMPLATE, pairs=None))
        f, _, _ = runner.run(lib, rules, ["offgrid"], cases)
        assert bool(f) == bad, [x.text() for x in f]
    assert "pin Z (lef) holds no x-track of li1" in f[0].message


def test_swap_pair_in_layout_flagged_by_views(clean_gds, tmp_path):
    bad = damaged(clean_gds, tmp_path, damage.swap_labels, MCML, "A", "A_N")
    f = lint(bad, ["views"])
    assert len(f) == 1 and f[0].cell == MCML and f[0].check == "views", [x.text() for x in f]
    assert "A/A_N" in f[0].message and len(f[0].marker) == 2     # the two input gates


def test_swap_pair_in_netlist_flagged_by_views(clean_gds, tmp_path):
    cdl = damage.swap_netlist(CDL, tmp_path / "cdl", MCML, "A", "A_N")
    f = lint(clean_gds, ["views"], cdl=(cdl,))
    assert f and all(x.cell == MCML for x in f)
    assert spice.read([cdl])[MCML].devices[2].g == "A_N"


def test_extra_metal_flagged_by_differential(clean_gds, tmp_path):
    bad = damaged(clean_gds, tmp_path, damage.extra_metal, MCML, "Z", 0.07)
    f = lint(bad, ["differential"], pex=True)
    assert any(x.layer == "met1" and "Z/Z_N" in x.message and "more on Z" in x.message for x in f)


def test_missing_pair_pin_flagged_by_differential(clean_gds, tmp_path):
    ly = kdb.Layout()
    ly.read(str(clean_gds))
    c = ly.cell(MCML)
    for li in ly.layer_indexes():
        for sh in list(c.shapes(li).each()):
            if sh.is_text() and sh.text_string == "A_N":
                sh.delete()
    bad = tmp_path / "nolabel.gds"
    ly.write(str(bad))
    f = lint(bad, ["differential"])
    assert any("A_N missing from the gds view" in x.message for x in f)


def test_abutment_seam_spacing(clean_gds, tmp_path):
    """met1 grown to 0.045 um of the edge violates spacing only against a neighbour:
    one finding, under the cell that broke the template, naming a neighbour."""
    bad = damaged(clean_gds, tmp_path, damage.extra_metal, MCML, "Z", 0.07)
    f = lint(bad, ["abutment"])
    assert [(x.cell, x.layer) for x in f] == [(MCML, "met1")], [x.text() for x in f]
    assert "0.045 um from the right edge" in f[0].message and "breaks spacing 0.14 um across the seam" in f[0].message
    assert not lint(clean_gds, ["abutment"])


def test_views_on_kit_library_and_small_cases(tmp_path):
    """LEF vs Liberty vs CDL on two kit cells (clean), then on small cases (pins, area)."""
    kit = library.default_techlef().parents[1]     # the kit's sky130_fd_sc_hd, under nac130.signoff.tools.kit_dir()
    cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    lib, rules, _ = library.load(library.Inputs(
        lef=kit / "lef" / "sky130_fd_sc_hd.lef", liberty=kit / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
        cdl=[kit / "cdl" / "sky130_fd_sc_hd.cdl"], template=TEMPLATE, pairs=None, cells=cells))
    f, _, _ = runner.run(lib, rules, ["views"], tmp_path)
    # the kit's CDL marks supply pins ":I" (*.PININFO VGND:I ...): a real disagreement, kept
    rest = [x for x in f if not (x.message.split()[1] in {"VGND", "VNB", "VPB", "VPWR"}
                                 and "direction differs: cdl input, lef inout, liberty inout" in x.message)]
    assert len(f) == 8 and rest == [], [x.text() for x in f]
    cases = REPO / "tests" / "cases" / "naclint"
    badlib = tmp_path / "area.lib"
    badlib.write_text((cases / "small.lib").read_text().replace("area : 3.7536", "area : 4.0"))
    lib, rules, _ = library.load(library.Inputs(lef=cases / "small.lef", liberty=badlib,
                                                template=TEMPLATE, pairs=None))
    f, _, _ = runner.run(lib, rules, ["views", "differential"], tmp_path)
    msgs = [x.message for x in f]
    assert any("Liberty area 4.0" in m for m in msgs)
    assert any("pin A_N missing from the lef view" in m for m in msgs)
    assert any(x.check == "differential" and "A_N missing from the lef view" in x.message for x in f)


# The damaged copies on the cells it names.
XOR2 = "nac130_mcml_xor2_1"


def test_xor2_extra_metal_on_one_output_flagged_by_differential(clean_gds, tmp_path):
    assert not [x for x in lint(clean_gds, ["differential"], pex=True) if x.cell == XOR2]
    bad = damaged(clean_gds, tmp_path, damage.extra_metal, XOR2, "Z", 0.07)
    f = lint(bad, ["differential"], pex=True)
    assert any(x.cell == XOR2 and "Z/Z_N" in x.message and "more on Z" in x.message for x in f)


def test_mux2_select_pair_swapped_flagged_by_views(clean_gds, tmp_path):
    """S and S_N swapped: every device keeps its own terminal names, only the
    wiring between devices differs, so this needs the graph comparison."""
    mux2 = "nac130_mcml_mux2_1"
    assert not [x for x in lint(clean_gds, ["views"]) if x.cell == mux2]
    bad = damaged(clean_gds, tmp_path, damage.swap_labels, mux2, "S", "S_N")
    f = lint(bad, ["views"])
    assert [x.cell for x in f] == [mux2]
    assert "nets S, S_N differ" in f[0].message and "layout nmos gate S shares s/d with gates" in f[0].message
    assert len(f[0].marker) == 2                                      # the two select gates


def _lint_with_lef(gds: Path, lef_text: str, tmp_path: Path):
    lef = tmp_path / "lib.lef"
    lef.write_text(lef_text)
    inp = library.Inputs(gds=gds, lef=lef, cdl=[CDL], template=TEMPLATE)
    lib, rules, _ = library.load(inp)
    return runner.run(lib, rules, ["views"], tmp_path / "work", {"pex": False})[0]


def test_lef_pin_moved_off_its_shape_flagged_by_views(clean_gds, tmp_path):
    from nac130 import lef
    text = lef.library()
    assert not [x for x in _lint_with_lef(clean_gds, text, tmp_path) if x.cell == "nac130_inv_1"]
    macro = text.index("MACRO nac130_inv_1")
    pin = text.index("PIN A", macro)
    rect = text.index("RECT ", pin)
    end = text.index(";", rect)
    x0, y0, x1, y1 = map(float, text[rect + 5:end].split())
    moved = text[:rect] + f"RECT {x0 + 0.46:.3f} {y0:.3f} {x1 + 0.46:.3f} {y1:.3f} " + text[end:]
    f = _lint_with_lef(clean_gds, moved, tmp_path)
    assert any(x.cell == "nac130_inv_1" and x.check == "views" and "pin A " in x.message for x in f), \
        [x.text() for x in f]
