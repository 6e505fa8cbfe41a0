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
CELLS = [P + c for c in ("inv_1", "conb_1", "dfbbn_1", "tap_1", "lpflow_lsbuf_lh_isowell_4", "dlclkp_1")]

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
    _, findings, _ = hd
    msgs = [(f.cell.removeprefix(P), f.check, f.message) for f in findings]
    # poly.short resistor splits HI from VPWR (Magic extracts res_generic_po)
    assert not any(c == "conb_1" and "not covered" in m for c, _, m in msgs)
    # Euclidean implant enclosure: no square-corner false alarm
    assert not any(c == "dfbbn_1" and "not enclosed" in m for c, _, m in msgs)
    # nwell overhang past the x-edges is not "inside the cell"
    assert not any(c == "inv_1" and "x=-0.190" in m for c, _, m in msgs)
    # two-row cell: flipped at its own height, no self-overlap seam faults
    assert not any("flipped row" in m for _, _, m in msgs)
    # Liberty internal pin M0 is not a cell pin
    assert not any(c == "dlclkp_1" and "pin M0" in m for c, _, m in msgs)
    # and real kit inconsistencies stay reported (SPICE vs GDS of the level shifter)
    assert any(c == "lpflow_lsbuf_lh_isowell_4" and ch == "views" and "nmos gate A" in m for c, ch, m in msgs)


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
