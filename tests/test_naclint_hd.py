"""naclint on a handful of the kit's own sky130_fd_sc_hd cells, with that library's
template (tests/cases/hd): it runs, reports its MCML checks not applicable, lists cells
a check does not apply to, and the general fixes found by reviewing its findings hold."""
from __future__ import annotations

import json
import os
from pathlib import Path

import klayout.db as kdb
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from naclint import library, runner  # noqa: E402
from naclint.checks.wells import _not_enclosed  # noqa: E402
from naclint.cli import main  # noqa: E402
from naclint.errors import CheckError, CheckFailure  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
MANIFEST = REPO / "tests" / "cases" / "hd" / "sky130_fd_sc_hd.toml"
P = "sky130_fd_sc_hd__"
CELLS = [P + c for c in ("inv_1", "conb_1", "dfbbn_1", "tap_1", "lpflow_lsbuf_lh_isowell_4", "dlclkp_1",
                         "nand2_1", "mux4_1", "macro_sparecell")]

@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    inp = library.read_manifest(MANIFEST)
    inp.cells = CELLS
    lib, rules, _ = library.load(inp)
    findings, ctx, _ = runner.run(lib, rules, None, tmp_path_factory.mktemp("hd"), {"pex": False})
    return lib, findings, ctx


def test_mcml_checks_reported_not_applicable(hd):
    lib, _, ctx = hd
    for check in ("differential", "bias"):
        assert set(ctx.not_applicable[check]) == set(CELLS) and not ctx.ran[check]
        assert all("MCML check" in r for r in ctx.not_applicable[check].values())


def test_unchecked_cells_listed_not_fatal(hd):
    lib, findings, ctx = hd
    tap = P + "tap_1"
    assert lib.missing[tap] == ["liberty"]                       # physical-only cell: no Liberty
    assert "no cell boundary" in ctx.not_applicable["abutment"][tap]    # no outline in the kit GDS
    assert any(f.cell == tap and "no boundary" in f.message for f in findings)


def test_review_fixes_hold(hd):
    """Each former false alarm of tests/cases/hd/hd_review.toml (fixed = true), in the
    wording naclint would use today if it came back, is absent; a real kit
    inconsistency stays reported."""
    _, findings, _ = hd
    msgs = [(f.cell.removeprefix(P), f.check, f.layer, f.message) for f in findings]
    # poly.short resistor splits HI from VPWR (Magic extracts res_generic_po)
    assert not any(c == "conb_1" and "LEF pin HI shape not covered" in m for c, _, _, m in msgs)
    # an undrawn well (substrate) covers VNB past the cell's bottom edge
    assert not any(c == "inv_1" and "LEF pin VNB shape not covered" in m for c, _, _, m in msgs)
    # Euclidean implant enclosure: no square-corner false alarm
    assert not any(c == "dfbbn_1" and "not enclosed by psdm" in m for c, _, _, m in msgs)
    assert not any(c == "mux4_1" and "not enclosed by nsdm" in m for c, _, _, m in msgs)
    # nwell overhang past the x-edges is not "inside the cell": inv_1's nwell is the
    # template's band edge to edge, so no nwell finding at all (wells or abutment)
    assert not any(c == "inv_1" and (l == "nwell" or "at x -0.190" in m) for c, _, l, m in msgs)
    # a layout pin is the 0.17 marker plus the drawing it touches (the marker alone is off-track)
    assert not any(c == "nand2_1" and "pin B (gds" in m for c, _, _, m in msgs)
    # two-row cell: flipped at its own height, no self-overlap seam faults
    assert not any("with its row-flipped copy" in m for _, _, _, m in msgs)
    # Liberty internal pin M0 is not a cell pin; sub-cell labels are not the sparecell's pins
    assert not any(c == "dlclkp_1" and "pin M0 missing" in m for c, _, _, m in msgs)
    assert not any(c == "macro_sparecell" and " missing from the " in m for c, _, _, m in msgs)
    # and real kit inconsistencies stay reported (SPICE vs GDS of the level shifter), once per gate
    gate_a = [m for c, ch, _, m in msgs if c == "lpflow_lsbuf_lh_isowell_4" and ch == "views" and "nmos gate A:" in m]
    assert gate_a == ["nmos gate A: layout has 5 x s/d */VGND, netlist has 5 x s/d */*"]


def test_report_places_cell_level_findings_and_mirrored_markers():
    """hd_report: a cell-level finding is 'cell-level' and looks at the whole cell (never
    (0, 0)); a marker is mapped onto the cell as placed in the spot (mirrored here)."""
    from naclint import hd_report
    from naclint.model import Finding
    ly = kdb.Layout()
    ly.dbu = 0.001
    outline = ly.layer(236, 0)
    for name, w in (("A", 1000), ("B", 2000)):
        ly.create_cell(name).shapes(outline).insert(kdb.Box(0, 0, w, 2720))
    places = hd_report._placements(ly, "A|B~")
    assert [(n, t * kdb.DPoint(0, 0)) for n, t, _ in places] == [("A", kdb.DPoint(0, 0)), ("B", kdb.DPoint(3, 0))]
    # B's marker at its own x 0.1-0.2 sits, mirrored, at slot x 2.8-2.9
    f = Finding("B", "wells", "psdm", 0.15, 1.5, "r", "s", "m", (kdb.DPolygon(kdb.DBox(0.1, 1.4, 0.2, 1.6)),))
    where, place = hd_report._place("B", f, f.x, f.y, places)
    assert where == "(0.150, 1.500)" and place.bbox() == kdb.Box(2800, 1400, 2900, 1600)
    marks = [["x.1 (r1)", 2.9, 1.5, 3.0, 1.6], ["x.2 (r2)", 1.05, 1.5, 1.1, 1.6]]
    assert hd_report._near(marks, place)[0] == ["r1 at (2.900,1.500)-(3.000,1.600)"]
    cl = Finding("B", "views", "-", None, None, "r", "s", "Liberty area differs")
    where, place = hd_report._place("B", cl, cl.x, cl.y, places)
    assert where == "cell-level" and place.bbox() == kdb.Box(1000, 0, 3000, 2720)
    assert [h.split()[0] for h in hd_report._near(marks, place)[0]] == ["r1", "r2"]
    # a seam finding counts as one, with neighbour names blanked in its kind
    msg = ("psdm crosses the left edge at y 1.685-2.910 um; the template wants it across y 1.355-2.910 um at "
           "both x-edges; beside nac130_inv_1 (mirrored) and 3 other placement(s) the merged psdm breaks "
           "spacing 0.38 um across the seam")
    assert hd_report._seam(msg) == "side" and "beside <cell> and # other" in hd_report._kind(msg)
    assert hd_report._seam("with its row-flipped copy above (sharing the top rail) the merged li1 breaks") == "flipped"


def test_euclidean_enclosure():
    outer = kdb.Region(kdb.Box(0, 0, 1000, 1000))
    # diffusion 0.125 inside on every side: clean (a square grow would flag the corners only if wrong)
    assert _not_enclosed(outer, kdb.Region(kdb.Box(125, 125, 875, 875)), 0.125).is_empty()
    # 0.1 on the left: flagged
    assert not _not_enclosed(outer, kdb.Region(kdb.Box(100, 125, 875, 875)), 0.125).is_empty()
    # sticking out: flagged
    assert not _not_enclosed(outer, kdb.Region(kdb.Box(-50, 125, 875, 875)), 0.125).is_empty()


def test_cli_json_lists_not_applicable(capsys):
    rc = main(["check", str(MANIFEST), "--no-pex", "--json", "--cells", P + "inv_1", P + "fill_1"])
    out = json.loads(capsys.readouterr().out)
    assert rc == 1   # the kit's inv_1 deviates from naclint's on-track pin rule; fill_1 has no outline
    assert set(out["not_applicable"]["bias"]) == {P + "inv_1", P + "fill_1"}
    assert out["errors"] == []
    assert out["missing"] == {P + "fill_1": ["liberty"]}


def test_a_cell_naclint_cannot_check_is_an_error(monkeypatch, tmp_path):
    """An internal error on one cell is an error naming check, cell and cause, never a
    not-applicable reason; the other cells are still checked."""
    from naclint.checks import offgrid
    real = offgrid.check_cell

    def broken(ctx, c):
        if c.name == P + "conb_1":
            raise ValueError("planted failure")
        return real(ctx, c)

    monkeypatch.setattr(offgrid, "check_cell", broken)
    inp = library.read_manifest(MANIFEST)
    inp.cells = [P + "inv_1", P + "conb_1"]
    lib, rules, _ = library.load(inp)
    with pytest.raises(CheckError) as e:
        runner.run(lib, rules, ["offgrid"], tmp_path, {"pex": False})
    assert e.value.errors == [CheckFailure("offgrid", P + "conb_1", "ValueError: planted failure")]
    assert not e.value.ctx.not_applicable["offgrid"]
    assert e.value.ctx.ran["offgrid"] == {P + "inv_1"}
    assert any(f.cell == P + "inv_1" for f in e.value.findings)


def test_report_refuses_without_its_benchmark_figures(capsys, tmp_path):
    """A report whose benchmark section cannot be filled is not written: exit 2 and one
    line naming the missing file and the command that makes it, before anything runs."""
    from naclint import hd_report
    out = tmp_path / "hd_lint.md"
    bench = tmp_path / "bench.json"
    big = tmp_path / "bigcell_bench.json"
    args = [str(MANIFEST), "--review", str(REPO / "tests" / "cases" / "hd" / "hd_review.toml"), "--out", str(out),
            "--bench", str(bench), "--big-bench", str(big), "--workdir", str(tmp_path)]
    for missing, cmd in ((bench, "python -m naclint.bench"), (big, "python -m naclint.bench --big")):
        assert hd_report.main(args) == 2
        err = capsys.readouterr().err
        assert err.count("\n") == 1 and f"{missing} not found" in err and f"`{cmd} " in err, err
        assert not out.exists()
        missing.write_text("[]")
