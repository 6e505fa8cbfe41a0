"""The cell generator: every registered cell draws inside the template."""
import dataclasses

import pytest

from nac130 import cells
from nac130.generate import LayoutError, build
from nac130.spec import Chain, Gate


@pytest.mark.parametrize("name", sorted(cells.ALL))
def test_cell_fits_the_template(name, tpl):
    c = build(cells.get(name))
    sites = c.width / tpl.site_width
    assert abs(sites - round(sites)) < 1e-9 and sites >= 1
    assert c.height == pytest.approx(tpl.height)
    assert len(c.on("prBoundary")) == 1
    pins = {p.name for p in c.pins}
    assert set(cells.get(name).ports) <= pins | {"VNB", "VPB"}
    for r in c.rects:
        if r.layer in ("diff", "poly", "licon", "mcon", "via"):
            assert 0 < r.x0 and r.x1 < c.width, f"{name}: {r} crosses the cell edge"


def test_mcml_cells_declare_their_pairs():
    for s in cells.logic():
        if s.family == "mcml":
            paired = {p for pr in s.pairs for p in pr}
            assert set(s.inputs) | set(s.outputs) <= paired, s.name


def test_too_wide_a_device_is_refused():
    spec = cells.get("nac130_inv_1")
    bad = dataclasses.replace(spec, chains=(Chain("n", 2.0, ("VGND", Gate("A"), "Y")),))
    with pytest.raises(LayoutError, match="exceeds the template row"):
        build(bad)


def test_clashing_gates_are_refused():
    spec = cells.get("nac130_inv_1")
    bad = dataclasses.replace(spec, chains=(Chain("n", 0.65, ("VGND", Gate("A"), "Y")),
                                            Chain("p", 0.96, ("VPWR", Gate("B"), "Y"))))
    with pytest.raises(LayoutError, match="clash"):
        build(bad)


def test_a_wire_hops_another_nets_tab_on_met2(tpl):
    from nac130.mcml_tree import P_TRACKS, _hops, _tabs_reachable
    from nac130.spec import Wire
    y = P_TRACKS[0]
    wires = [Wire("Z_N", 0.46, y, 8.0, y)]
    tabs = {"Z_N": 0.23, "Z": 4.37}
    assert not _tabs_reachable(tabs, wires, [], tpl)     # Z's tab under Z_N's metal 1
    cut, hops = _hops("t", wires, tabs, [])
    assert [(h.net, h.y) for h in hops] == [("Z_N", y)]
    assert all(not (w.x0 < 4.37 < w.x1) for w in cut)
    assert min(hops[0].xs) < 4.37 < max(hops[0].xs)
    assert _tabs_reachable(tabs, cut, [], tpl)


def test_a_folded_pair_keeps_each_inputs_gates_together():
    """fingers=2: src|A|on|A|src|A_N|off|A_N|src, twice the W of a plain pair,
    and other widths are refused."""
    from nac130.mcml_tree import Pair
    mux4 = cells.get("nac130_mcml_mux4_1")
    sel = [c for c in mux4.chains if any(isinstance(i, Gate) and i.net == "S1" for i in c.items)]
    assert len(sel) == 1
    items = sel[0].items
    assert [i.net for i in items if isinstance(i, Gate)] == ["S1", "S1", "S1_N", "S1_N"]
    assert [i for i in items if isinstance(i, str)] == ["TAIL", "H", "TAIL", "L", "TAIL"]
    with pytest.raises(LayoutError, match="fingers must be 1 or 2"):
        from nac130.mcml_tree import Tree, mcml_cell
        mcml_cell("bad", (Tree(("Z", "Z_N"), "TAIL", (Pair("A", "TAIL", "Z_N", "Z", fingers=3),)),),
                  inputs=("A", "A_N"), outputs=("Z", "Z_N"), verilog="")
