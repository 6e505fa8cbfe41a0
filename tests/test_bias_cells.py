"""Issue 4 bias cells: naclint accepts a bias cell's declared tie (IREF is its
RFN) and nothing more; the row's bias holds a gate's tail current and the
modelled three-level path's swing on extracted netlists."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from naclint import library, runner  # noqa: E402
from nac130 import build, cells, template  # noqa: E402
from nac130.signoff import bias_bench, flow, magic, ngspice, tools, unmet  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
RFN, RFP, BUF = "nac130_mcml_rfn_1", "nac130_mcml_rfp_1", "nac130_mcml_buf_1"
XOR3 = "nac130_mcml_xor3_1"         # the path the RFP replica models


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("bias") / "bias.gds"
    build.write_gds([RFN, RFP, BUF, XOR3], out)
    return out


def lint(gds: Path, registry: str, checks=("bias", "views")):
    inp = library.Inputs(gds=gds, cdl=[REPO / "cells" / "schematics"],
                         template=REPO / "src" / "nac130" / "data" / "nac130_template.toml", pairs=registry)
    lib, rules, _ = library.load(inp)
    f, _, _ = runner.run(lib, rules, list(checks), gds.parent / "work", {"pex": False})
    return f


def test_declared_tie_is_the_bias_net(gds):
    assert RFN in cells.DRAFTS and cells.DRAFTS[RFN].ties == (("IREF", "RFN"),)
    assert lint(gds, "nac130.cells:DRAFTS") == []


def test_undeclared_tie_is_still_a_short(gds):
    f = lint(gds, None, ("bias",))          # no registry: no declared ties
    assert any(x.cell == RFN and "connects to IREF" in x.message for x in f)


def test_tie_of_one_cell_does_not_excuse_another(gds, tmp_path):
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(BUF)
    li = ly.layer(69, 16)          # met2 label on the buffer's RFN track
    c.shapes(li).insert(kdb.Text("IREF", kdb.Trans(int(1.0 / ly.dbu), int(0.51 / ly.dbu))))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    f = lint(bad, "nac130.cells:DRAFTS", ("bias",))
    assert any(x.cell == BUF and "connects to IREF" in x.message for x in f)


@pytest.fixture(scope="module")
def row(gds, tmp_path_factory):
    work = tmp_path_factory.mktemp("row")
    out = {}
    for n in (RFN, RFP, BUF, XOR3):
        r = magic.extract(gds.resolve(), n, work / n, parasitic=True)
        assert r.ok, r.message
        out[n] = (str(r.spice), magic.subckt_ports(r.spice, n), list(cells.get(n).inputs),
                  list(cells.get(n).pairs))
    return out, work


@pytest.mark.parametrize("swing", [0.40, 0.30])
def test_row_bias_holds_tail_current_and_swing(row, swing):
    nets, work = row
    tpl = template.default()
    pts = [bias_bench.Point(1.8, 10e-6)]
    text, expect = bias_bench.row_deck("tt", nets, pts, swing, 25.0, [BUF, XOR3])
    r = ngspice.run(text, work / f"tt_{swing}", "row", expect=expect)
    assert r.ok, r.message
    problems, figs = bias_bench.judge_rfn(r.measures, pts, tpl["bias_cells"]["match_tol"])
    assert not problems and abs(figs[f"ratio1_{pts[0].tag}"] - 1) < 0.05
    # the VREF pin sets the swing of the modelled three-level path: a 0.30 V
    # target gives XOR3 0.30 V, not the 0.40 V default; the buffer swings more
    _, figs = bias_bench.judge_rfp(r.measures, pts, [BUF, XOR3], swing, tpl["bias_cells"]["swing_band"])
    tag = pts[0].tag
    assert abs(figs[f"swing_{XOR3}_{tag}"] - swing) < 0.05, figs
    assert figs[f"swing_{BUF}_{tag}"] >= figs[f"swing_{XOR3}_{tag}"] - 0.005, figs


def test_tied_pin_lef_shape_is_checked_on_its_bias_net(gds, tmp_path):
    from nac130 import lef
    from nac130.generate import build as draw
    tpl = template.default()
    macros = "".join(lef.macro(cells.get(n), draw(cells.get(n), tpl), tpl["site"]["name"]) + "\n"
                     for n in (RFN, RFP))          # the drafts: not in lef.library()
    good = tmp_path / "good.lef"
    good.write_text(lef.library(tpl).replace("END LIBRARY", macros + "END LIBRARY"))
    inp = library.Inputs(gds=gds, cdl=[REPO / "cells" / "schematics"], lef=good,
                         template=REPO / "src" / "nac130" / "data" / "nac130_template.toml",
                         pairs="nac130.cells:DRAFTS", cells=[RFN, RFP])
    lib, rules, _ = library.load(inp)
    f, _, _ = runner.run(lib, rules, ["views"], tmp_path / "work", {"pex": False})
    assert f == []
    # the IREF pin moved off its geometry is still caught
    bad = tmp_path / "bad.lef"
    text = good.read_text()
    i = text.index("PIN IREF")
    j = text.index(" RECT ", i)
    k = text.index(";", j)
    bad.write_text(text[:j] + " RECT 1.500 3.000 1.700 3.300 " + text[k:])   # over nothing of IREF/RFN
    inp.lef = bad
    lib, rules, _ = library.load(inp)
    f, _, _ = runner.run(lib, rules, ["views"], tmp_path / "work2", {"pex": False})
    assert any(x.cell == RFN and "IREF" in x.message for x in f)


def test_bias_cells_at_every_point(tmp_path_factory):
    """The drafts' whole sign-off, as `make drafts` runs it: DRC, the kit's deck
    and LVS pass; the DC tests run every IREF and supply at tt, ss and ff, and
    the points past their limits are exactly those of figure.bias_dc in the
    unmet list (tech/unmet.toml): an unlisted miss or a listed point met now
    fails."""
    out = flow.signoff([RFN, RFP], tmp_path_factory.mktemp("drafts"), jobs=tools.cpus())
    res = out["results"]
    assert set(res) == {RFN, RFP, flow.ARRAY}
    broken = {(n, k): s.message for n, st in res.items() for k, s in st.items()
              if s.ok is False and not s.figures_only}
    assert not broken, broken
    dc = {k for k in res[RFN] if k.startswith(("sim_", "dc_"))}
    assert dc == {"sim_tt", "sim_ss", "dc_ff"} and set(res[RFP]) >= dc
    measured = {p: v for n in (RFN, RFP) for s in res[n].values()
                for p, v in s.fails.get("figure.bias_dc", {}).items()}
    assert not {f for n in (RFN, RFP) for s in res[n].values() for f in s.fails} - {"figure.bias_dc"}
    problems = unmet.check_figure("figure.bias_dc", measured)
    assert not problems, "\n".join(problems)
