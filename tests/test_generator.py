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


# ---- li1 output climbs and two-layer trunks (nac130.mcml_climb) ----

def test_fit_books_a_via_pad_on_the_metal1_track():
    """A met2 trunk's via stack takes metal 1 at its height: a metal-1 net
    over that spot moves to another track, or cannot fit at all."""
    from nac130.mcml_climb import M1, M2, fit
    clear = {(M1, 2.25): 0.45, (M1, 2.64): 0.45, (M2, 2.25): 0.46}
    trunk = [[((M2, 2.25), 0.0, 5.0), ((M1, 2.25), 1.0, 1.0)]]
    two = {"X": trunk, "Y": [[((M1, 2.25), 0.5, 2.0)], [((M1, 2.64), 0.5, 2.0)]]}
    assert fit(two, clear, "t") == {"X": 0, "Y": 1}
    with pytest.raises(LayoutError, match="do not fit"):
        fit({"X": trunk, "Y": two["Y"][:1]}, clear, "t")
    # away from the pad the metal-1 track is free
    assert fit({"X": trunk, "Y": [[((M1, 2.25), 1.5, 2.0)]]}, clear, "t") == {"X": 0, "Y": 0}


def test_a_via_stack_blocks_the_metal1_tracks_it_comes_near():
    from nac130.mcml_climb import M2_UPPER, stack_blocks
    from nac130.mcml_tree import IN_TRACKS, M2_TRACK, P_TRACKS
    assert stack_blocks(M2_TRACK) == ()                      # 0.14 below the 2.25 track: legal
    assert stack_blocks(M2_UPPER[0]) == (IN_TRACKS[0], P_TRACKS[0])
    assert stack_blocks(M2_UPPER[2]) == (P_TRACKS[1],)


def test_an_output_riser_splits_an_inputs_contact_row():
    from nac130.mcml_climb import pad_groups
    pads = {"A": [1.0, 1.69], "B": [3.0]}
    assert pad_groups(pads, []) == {"A": [[1.0, 1.69]], "B": [[3.0]]}
    assert pad_groups(pads, [1.3]) == {"A": [[1.0], [1.69]], "B": [[3.0]]}


def test_a_trunk_under_a_load_keeps_off_metal1_below_it():
    from nac130.mcml_climb import M1, M2, input_options
    from nac130.mcml_tree import IN_TRACKS
    away = [k for k, _ in input_options("A", [[1.0], [4.0]], (1.0, 4.0), {}, [], [(10.0, 14.0)])]
    under = [k for k, _ in input_options("A", [[1.0], [12.0]], (1.0, 12.0), {}, [], [(10.0, 14.0)])]
    assert (M1, IN_TRACKS[0]) in away and (M1, IN_TRACKS[0]) not in under
    assert under[0][0] == M2


def test_nmos_row_takes_met2_when_metal1_is_full():
    """Four internal nets over one stretch: three metal-1 tracks, so one net
    goes to met2 with a via stack on each of its contacts; outputs never do."""
    from nac130.mcml_climb import M2, nmos_tracks
    sd = {"P": [1.0, 9.0], "Q": [1.69, 8.31], "R": [2.38, 7.62], "S": [3.07, 6.93]}
    got = nmos_tracks("t", sd, set(), [])
    assert sum(layer == M2 for (layer, _), _ in got.values()) == 1
    with pytest.raises(LayoutError):
        nmos_tracks("t", sd, {"P", "Q", "R"}, [])


def test_a_shared_drain_pair_is_drawn_inside_out(tpl):
    """shared_drain: src|X|drain|X_N|src, the drain one contact; a pair with
    two drain nets is refused."""
    from nac130.mcml_tree import Pair, Tree, _chains, mcml_cell
    tr = Tree(("Z", "Z_N"), "T", (Pair("A", "T", "Z", "Z", shared_drain=True),))
    chains, _ = _chains((tr,), [(0, 0)], {(0, 0): False}, tpl)
    assert [i for i in chains[0].items if isinstance(i, str)] == ["T", "Z", "T"]
    with pytest.raises(LayoutError, match="shared drain"):
        mcml_cell("bad", (Tree(("Z", "Z_N"), "T", (Pair("A", "T", "Z_N", "Z", shared_drain=True),)),),
                  inputs=("A", "A_N"), outputs=("Z", "Z_N"), verilog="")


def test_the_full_adder_climbs_in_li1_and_routes_inputs_on_met2(tpl):
    """No met2 jumper: each output rises in li1 from the nmos row to the pmos
    row beside a chain end; inputs ride met2 over the upper band."""
    from nac130.generate import chain_columns
    from nac130.mcml_climb import M2_UPPER
    from nac130.mcml_tree import M2_TRACK, P_TRACKS
    fa = cells.get("nac130_mcml_fa_1")
    assert fa.name in cells.DRAFTS and not fa.drops
    gy = tpl.num("devices", "gate_pad_y")
    cols = {round(x, 3) for ch in fa.chains if ch.kind == "n"
            for x, _ in chain_columns(ch, tpl)[0]}
    for out in fa.outputs:
        climbs = [r for r in fa.lis if r.net == out and r.y0 < gy and r.y1 > P_TRACKS[0]]
        assert len(climbs) == 1, out
        assert round((climbs[0].x0 + climbs[0].x1) / 2, 3) not in cols      # beside a contact, not on it
    assert {r.y for r in fa.runs} & {M2_TRACK, *M2_UPPER}


def test_tab_access_needs_the_mcon_inside_the_tab(tpl):
    """The tab's li1 holds an mcon only on the track at 2.89: another net's
    metal 1 there leaves no access point, even with 2.55 free."""
    from nac130.mcml_tree import _tabs_reachable
    tabs = {"Z": 5.29}
    assert _tabs_reachable(tabs, [], [], tpl)
    blocker = ("A", 5.0, 2.92, 5.2, 3.18)        # a via stack's metal-1 pad beside the tab
    assert not _tabs_reachable(tabs, [], [], tpl, [blocker])
