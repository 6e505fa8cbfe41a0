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
    assert fa.name in {**cells.ALL, **cells.DRAFTS} and not fa.drops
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


DFF = "nac130_mcml_dff_1"


def template_default():
    from nac130 import template
    return template.default()


def _chain_nets(ch):
    return [i for i in ch.items if isinstance(i, str)]


def test_grouped_pairs_share_their_common_drain_column():
    """An order entry of several pairs is one diffusion chain; neighbouring
    pairs share the column of their common end drain (sense + hold: 5
    contacts, not 6), and pairs whose end drains differ are refused."""
    from nac130.mcml_tree import _chains
    from nac130.cells.mcml_seq import latch_tree
    dff = cells.get(DFF)
    sense_hold = [c for c in dff.chains if {"D", "M"} <= {i.net for i in c.items if isinstance(i, Gate)}]
    assert len(sense_hold) == 1
    assert _chain_nets(sense_hold[0]) == ["M_N", "MH", "M", "MS", "M_N"]
    tree = latch_tree("D", "CLK", ("Q", "Q_N"), "")
    # sense unflipped ends on Q; hold unflipped starts on Q_N: no shared column
    with pytest.raises(LayoutError, match="cannot share a column"):
        _chains((tree,), [((0, 1), (0, 2))], {(0, 1): False, (0, 2): False}, template_default())


def test_hold_gates_drop_onto_their_low_output_trunk():
    """With low_outputs a hold gate's li1 runs from its pad down to its
    output's low trunk (between the contact strips), never up to the loads."""
    from nac130.generate import chain_columns
    from nac130.mcml_tree import N_TRACKS
    dff = cells.get(DFF)
    gy = template_default()["devices"]["gate_pad_y"]
    holds = []
    for ch in dff.chains:
        cols, gates = chain_columns(ch)
        drained = {n for _, n in cols}
        holds += [(x, g.net) for x, g in gates if g.net in dff.outputs + ("M", "M_N") and g.net in drained]
    assert len(holds) == 4
    for x, net in holds:
        li = [r for r in dff.lis if r.net == net and r.x0 < x < r.x1]
        assert any(r.y1 == pytest.approx(gy) and min(N_TRACKS) - 0.1 < r.y0 < 1.44 for r in li), (net, x)
        assert not any(r.y1 > gy + 0.2 for r in li), (net, x)      # no riser towards the loads
        trunk = [w for w in dff.wires if w.net == net and w.y0 == w.y1 and w.y0 in N_TRACKS]
        assert any(min(w.x0, w.x1) <= x <= max(w.x0, w.x1) for w in trunk), (net, x)


def test_a_hop_stays_within_its_wire():
    """A tab just past a wire's end: the hop starts at the wire's end, not
    HOP before the tab (its via stack would crowd the wire's own landing)."""
    from nac130.mcml_tree import HOP, P_TRACKS, _hops
    from nac130.spec import Wire
    y = P_TRACKS[0]
    cut, hops = _hops("t", [Wire("M", 1.84, y, 9.0, y)], {"M": 9.2, "M_N": 2.07}, [])
    assert [(h.net, h.xs) for h in hops] == [("M", (1.84, round(2.07 + HOP, 3)))]
    assert [(w.x0, w.x1) for w in cut] == [(round(2.07 + HOP, 3), 9.0)]


def test_two_trees_loads_also_slide_apart():
    """With two trees the loads are also tried at independent offsets
    (after the joint slides), each never left of the first contact."""
    from nac130.generate import chain_columns
    from nac130.mcml_tree import LOAD_PITCH, _chains, _load_sites
    from nac130.cells.mcml_seq import latch_tree
    trees = (latch_tree("D", "CLK_N", ("M", "M_N"), "M"), latch_tree("M", "CLK", ("Q", "Q_N"), "S"))
    order = [("T", 0), (0, 0), (0, 2), (0, 1), ("T", 1), (1, 0), (1, 2), (1, 1)]
    tpl = template_default()
    chains, n_end = _chains(trees, order, {k: False for k in order if k[0] != "T"}, tpl)
    sites = list(_load_sites(trees, chains, n_end, tpl))
    gaps = {round(b - a, 3) for a, b in sites}
    assert len(gaps) > 5 and min(gaps) >= 2 * LOAD_PITCH + 0.92 - 1e-9
    assert min(a for a, _ in sites) >= tpl.num("devices", "first_contact_x")


def test_a_gap_entry_leaves_room_before_the_next_chain():
    from nac130.generate import chain_columns
    from nac130.mcml_tree import CHAIN_GAP, _chains
    from nac130.cells.mcml_seq import latch_tree
    tree = latch_tree("D", "CLK", ("Q", "Q_N"), "")
    tpl = template_default()
    first = lambda chains: [chain_columns(c, tpl)[0][0][0] for c in chains]
    plain, _ = _chains((tree,), [(0, 1), (0, 2)], {(0, 1): False, (0, 2): False}, tpl)
    spaced, _ = _chains((tree,), [(0, 1), ("G", 0.69), (0, 2)], {(0, 1): False, (0, 2): False}, tpl)
    assert len(spaced) == 2
    assert first(spaced)[1] - first(plain)[1] == pytest.approx(0.69)
    assert first(plain)[1] - chain_columns(plain[0], tpl)[0][-1][0] == pytest.approx(CHAIN_GAP)


def test_a_tab_point_whose_mcon_leaves_the_tab_is_no_access():
    """The load tab's li1 spans 2.52..3.19: an mcon on the 2.55 track would
    stick out below it, so a wire on the upper P track blocking 2.89 leaves
    the tab without access (naclint pin_access judges it so too)."""
    from nac130.mcml_tree import P_TRACKS, _tabs_reachable
    from nac130.spec import Wire
    tabs = {"Q_N": 16.79, "Q": 20.93}
    assert _tabs_reachable(tabs, [], [], template_default())
    blocking = [Wire("Q", 17.02, P_TRACKS[1], 20.93, P_TRACKS[1])]
    assert not _tabs_reachable(tabs, blocking, [], template_default())


@pytest.mark.parametrize("name", sorted(n for n, s in cells.ALL.items() if n != "nac130_tap_1"))
def test_every_row_cell_fits_between_the_blocks_taps(name, tpl):
    """Tap columns stand at most [taps] max_pitch apart (on the site grid):
    a wider cell cannot be placed in a block (OpenROAD DPL-0036)."""
    site = tpl.site_width
    free = int(tpl.num("taps", "max_pitch") / site + 1e-9) - tpl["taps"]["width_sites"]
    assert build(cells.get(name)).width / site <= free + 1e-9


def test_two_tails_share_their_vgnd_column():
    """A group of tails is one chain: VGND | RFN | T0 | RFN | VGND | RFN | T1 ...
    (one column and one chain gap less than two tail modules); a group may
    not mix tails with pairs (different W)."""
    from nac130.mcml_tree import WN_TAIL, _chains
    from nac130.cells.mcml_seq import latch_tree
    trees = (latch_tree("D", "CLK", ("Q", "Q_N"), "A"), latch_tree("D", "CLK", ("P", "P_N"), "B"))
    tpl = template_default()
    chains, _ = _chains(trees, [(("T", 0), ("T", 1))], {}, tpl)
    assert len(chains) == 1 and chains[0].w == WN_TAIL
    assert _chain_nets(chains[0]) == ["VGND", "ATAIL", "VGND", "BTAIL", "VGND"]
    with pytest.raises(LayoutError, match="tails and pairs"):
        _chains(trees, [(("T", 0), (0, 0))], {(0, 0): False}, tpl)


def test_each_tree_may_have_its_own_load_pitch_when_climbing(tpl):
    """The full adder's sum and carry loads differ in pitch so each tree's
    tabs land on its risers; without climb one pitch serves every tree."""
    from nac130.cells.mcml import TREE_ARGS
    from nac130.mcml_tree import mcml_cell
    fa = cells.get("nac130_mcml_fa_1")
    args = TREE_ARGS[fa.name]
    loads = [c for c in fa.chains if c.kind == "p"]
    pitches = sorted({g.pitch for c in loads for g in c.items if isinstance(g, Gate)})
    assert pitches == sorted(set(args["load_pitch"])) and len(pitches) == 2
    with pytest.raises(LayoutError, match="one load pitch per tree"):
        mcml_cell("bad", args["trees"], inputs=fa.inputs, outputs=fa.outputs, verilog="",
                  load_pitch=(1.84, 2.3))
