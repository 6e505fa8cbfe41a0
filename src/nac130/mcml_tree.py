"""MCML gates from their current-steering trees.

An MCML gate is a tail (RFN), two loads (RFP) and a tree of differential
pairs (thesis ch. 2.3): each `Pair` steers the current arriving at `src` to
`on_true` when its input is high, else to `on_comp`.  A drain net equal to an
output pulls that output low.  `mcml_cell` places the tail module, the pairs
and the loads in the template's rows and routes the nets:

* nmos source/drain nets run on metal-1 trunks over the nmos row (tracks
  `N_TRACKS`), assigned left-edge; the li1 contact strips reach down or up
  to their trunk.
* each output trunk climbs to its load's li1 tab on a met2 jumper.
* an input that gates several pairs gets a metal-1 trunk above the middle
  gate-contact row, reached by li1 risers from each gate contact.

The loads slide along the pmos row until everything routes (with several
trees, each tree's loads also on their own).  Several pairs may be grouped
into one diffusion chain sharing the column of a common drain, and with
`low_outputs` a hold pair's gates drop in li1 onto their outputs' low trunks.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import template as _template
from .generate import LayoutError, chain_columns
from .spec import CellSpec, Chain, Drop, Gate, LiRect, Met2Run, Wire

WN_PAIR = 0.65                  # pair W: room for three trunks over the strips
WN_TAIL, L_TAIL = 0.42, 1.0     # the tail every MCML gate shares (~10 uA at ideal RFN)
WP_LOAD, L_LOAD, LOAD_PITCH = 0.79, 1.0, 1.84
PAIR_PITCH = 0.69               # contact-to-contact: keeps the two gate contacts 0.21 apart
CHAIN_GAP = 0.69                # contact-to-contact across a diffusion break
N_TRACKS = (0.95, 1.35, 0.55)   # metal-1 trunks over the nmos row (um)
OUT_TRACKS = (0.95, 1.35)       # a met2 jumper's pad must clear the RFN track
IN_TRACKS = (2.25,)             # input trunks: clear of pin access on the 1.87 track below
M2_TRACK = 1.85                 # met2 run over the contact row (pads reach 1.745..1.955)
P_TRACKS = (2.64, 3.04)         # output wires over the pmos row, both crossing the load strips
LI_W = 0.17
RISER_CLEAR = 0.345             # riser centre to a load's li1 edge: li1 width/2 + spacing (0.17)
WIRE_CLEAR = 0.45               # min gap between trunk end points on one track
TAIL_PAD_KEEPOUT = 0.45         # RFN via pads block the lowest track this far from a tail gate


@dataclass(frozen=True)
class Pair:
    inp: str                    # true input; its complement is inp + "_N"
    src: str
    on_true: str
    on_comp: str
    # 2: each transistor drawn as two parallel WN_PAIR fingers (effective W
    # 1.3 in a row that holds ~0.76 um of diffusion), for select pairs deep
    # in a tree that must switch fully at the 0.40 V swing (thesis 3.3.3)
    fingers: int = 1
    # a pair whose two drains are one net (a dummy pair): drawn inside out,
    # src|G|drain|G|src, so the drain is one contact between the two gates
    shared_drain: bool = False


@dataclass(frozen=True)
class Tree:
    """One MCML gate: outputs (true, complement), tail net and its pairs."""

    out: tuple[str, str]
    tail: str
    pairs: tuple[Pair, ...]


def comp(net: str) -> str:
    return net[:-2] if net.endswith("_N") else net + "_N"


def _assign(nets: dict[str, tuple[float, float]], allowed: dict[str, tuple[float, ...]],
            blocked: dict[float, list[tuple[float, float]]], name: str,
            keepout: dict | None = None) -> dict[str, float]:
    """Give every net a track over its span, no two spans closer than
    WIRE_CLEAR on one track; exact search in order of span start."""
    order = sorted(nets, key=lambda n: (nets[n], str(n)))
    used: dict[float, list[tuple[float, float]]] = {t: list(v) for t, v in blocked.items()}
    out: dict[str, float] = {}

    def free(t, a, b):
        return all(b + WIRE_CLEAR <= c or d + WIRE_CLEAR <= a for c, d in used.get(t, []))

    def place(i: int) -> bool:
        if i == len(order):
            return True
        n = order[i]
        a, b = nets[n]
        for t in allowed[n]:
            own = (keepout or {}).get(n, {}).get(t, [])
            if free(t, a, b) and all(b + WIRE_CLEAR <= c or d + WIRE_CLEAR <= a for c, d in own):
                used.setdefault(t, []).append((a, b))
                out[n] = t
                if place(i + 1):
                    return True
                used[t].pop()
                del out[n]
        return False

    if not place(0):
        raise LayoutError(f"{name}: nets {sorted(map(str, order))} do not fit the tracks")
    return out


def _route(name: str, trees, chains, loads_x, tpl, *, free_tabs: bool = True,
           exact_risers: bool = False, bridge: bool = False, m2_trunks: bool = False,
           lp: float = LOAD_PITCH, low_outputs: bool = False):
    """Trunks, strip extensions, jumpers and risers for one placement."""
    dev = tpl["devices"]
    sd: dict[str, list[float]] = {}
    pads: dict[str, list[float]] = {}
    strips: dict[float, tuple[str, Chain]] = {}
    tail_gates: list[float] = []
    for ch in chains:
        cols, gates = chain_columns(ch, tpl)
        for x, net in cols:
            if ch.kind == "n" and net != "VGND":
                sd.setdefault(net, []).append(x)
                strips[x] = (net, ch)
        for x, g in gates:
            if g.net == "RFN":
                tail_gates.append(x)
            elif g.net != "RFP":
                pads.setdefault(g.net, []).append(x)
    tabs = {}
    for tr, x in zip(trees, loads_x):
        tabs[tr.out[1]] = x - 0.23
        tabs[tr.out[0]] = x + 2 * lp + 0.23
    # with `low_outputs` an output's drains join on its stub track and one
    # jumper (at the drain nearest its tab) climbs: the upper tracks stay free
    # of output wires, so no input trunk runs along one output only
    low = set(tabs) if low_outputs else set()
    ups = {n: [min(sd[n], key=lambda x: abs(x - tabs[n]))] if n in low else sd[n] for n in tabs}
    # ... and a hold gate (an output's gate in a chain that drains that output)
    # drops in li1 between its contact strips onto the output's low trunk
    # instead of climbing to its wire over the loads
    downs = _down_gates(chains, low, tpl)
    pads = {n: [x for x in xs if x not in downs.get(n, ())] for n, xs in pads.items()}
    pads = {n: xs for n, xs in pads.items() if xs}
    # outputs' wires over the pmos row and inputs' trunks share the upper tracks
    pspans = {n: (min(ups[n] + [tabs[n]]), max(ups[n] + [tabs[n]])) for n in tabs}
    fb = _feedback_gates(name, tabs, pads, loads_x, lp)
    pspans.update({n: (min(pspans[n][0], *xs), max(pspans[n][1], *xs)) for n, xs in fb.items()})
    # neighbouring contacts of one input (no other gate contact between them)
    # join in li1 along the contact row; only separate groups need a trunk
    row = sorted((x, n) for n, xs in pads.items() for x in xs)
    groups: dict[str, list[list[float]]] = {}
    for i, (x, n) in enumerate(row):
        if i and row[i - 1][1] == n:
            groups[n][-1].append(x)
        else:
            groups.setdefault(n, []).append([x])
    multi = {n: (groups[n][0][0], groups[n][-1][0]) for n in pads if len(groups[n]) > 1 and n not in fb}
    # an input's li1 riser may not climb into a load's strips: P tracks only
    # for nets whose groups all sit outside the loads
    load_ranges = [(x - 0.23 - 0.3, x + 2 * lp + 0.23 + 0.3) for x in loads_x]

    # li1 the loads draw in the pmos row: contact strips and output tabs
    load_li = [(x + dx0, x + dx1) for x in loads_x
               for dx0, dx1 in ((-0.23, 0.0), (lp, lp), (2 * lp, 2 * lp + 0.23))]

    def clear_of_loads(n):
        if exact_risers:        # each riser keeps li1 spacing from the loads' li1
            return all(g[0] <= a - RISER_CLEAR or g[0] >= b + RISER_CLEAR
                       for g in groups[n] for a, b in load_li)
        return all(not (a <= g[0] <= b) for g in groups[n] for a, b in load_ranges)
    # the met2 run under the input trunks must keep off the output jumpers
    stub_x = [x for n in tabs for x in ups[n]]
    in_allowed = {n: IN_TRACKS + (P_TRACKS if clear_of_loads(n) else ()) + (M2_TRACK,) for n in multi}
    # an output wire passing over another output's tab would take that pin's
    # on-track access point away.  With `bridge`, a wire may pass a tab by
    # hopping over it on met2 (`_hops`)
    free_tabs = free_tabs and not bridge
    # a designer-given placement is held to the access points themselves
    # (`_tabs_reachable` below) rather than to this keep-out
    tab_keepout = {} if exact_risers else {n: {t: [(x - 0.3, x + 0.3) for m, x in tabs.items() if m != n] for t in P_TRACKS}
                   for n in pspans} if free_tabs else {}
    if free_tabs and not exact_risers:  # an input trunk on a P track takes it just the same
        tab_keepout.update({n: {t: [(x - 0.3, x + 0.3) for x in tabs.values()] for t in P_TRACKS}
                            for n in multi})
    # with `low_outputs` each output's wire track is chosen with its low
    # trunk's (they pair): every combination is tried, the complement output
    # high first (its low trunk on the upper N track, off the 0.55 internal
    # trunk: XOR3's OUT/OUTB C 19.5 % apart the other way round)
    import itertools
    combos = list(itertools.product(P_TRACKS, repeat=len(pspans)))[::-1] if low else [None]
    for ci, combo in enumerate(combos):
        p_allowed = {n: P_TRACKS if combo is None else (t,) for n, t in zip(pspans, combo or pspans)}
        try:
            upper = _assign({**pspans, **multi}, {**p_allowed, **in_allowed},
                            {M2_TRACK: [(x - 0.3, x + 0.3) for x in stub_x]}, name, keepout=tab_keepout)
            # internal nets: one trunk each.  Outputs: a stub at each drain climbing on
            # met2 to the output's wire; the stub track pairs with the wire's track so
            # every jumper of OUT and OUTB has the same length
            spans, allowed = {}, {}
            for n, xs in sd.items():
                if n in low:
                    xs = xs + downs.get(n, [])
                    spans[(n, None)] = (min(xs), max(xs))
                    allowed[(n, None)] = (OUT_TRACKS[P_TRACKS.index(upper[n])],)
                elif n in tabs:
                    for x in xs:
                        spans[(n, x)] = (x, x)
                        allowed[(n, x)] = (OUT_TRACKS[P_TRACKS.index(upper[n])],)
                else:
                    spans[(n, None)] = (min(xs), max(xs))
                    allowed[(n, None)] = N_TRACKS
            blocked = {N_TRACKS[2]: [(x - TAIL_PAD_KEEPOUT, x + TAIL_PAD_KEEPOUT) for x in tail_gates]}
            tracks = _assign(spans, allowed, blocked, name)
        except LayoutError:
            if ci == len(combos) - 1:
                raise
            continue
        break
    ptracks = {n: upper[n] for n in pspans}
    in_tracks = {n: upper[n] for n in multi}
    wires, drops, lis = [], [], []
    for (net, at), t in tracks.items():
        a, b = spans[(net, at)]
        if at is None and b > a:
            wires.append(Wire(net, a, t, b, t))
        for x in ([at] if at is not None else sd[net]):
            sy = _strip_y(strips[x][1], dev)
            lis.append(LiRect(net, x - LI_W / 2, min(t - 0.085, sy), x + LI_W / 2, max(t + 0.085, sy)))
            if at is not None or (net in tabs and x in ups[net]):
                drops.append(Drop(net, x, t, ptracks[net]))
    gy = dev["gate_pad_y"]
    lis += [LiRect(n, x - LI_W / 2, tracks[(n, None)] - 0.085, x + LI_W / 2, gy)
            for n, xs in downs.items() for x in xs]
    runs = []
    for net, yp in ptracks.items():
        a, b = pspans[net]
        wires.append(Wire(net, a, yp, b, yp))
    lis += _feedback_risers(fb, ptracks, dev)
    # inputs on several gates: a trunk above the contact row, li1 risers up to it
    for net, gs in groups.items():
        for g in gs:
            if len(g) > 1:
                lis.append(LiRect(net, g[0], gy - 0.085, g[-1], gy + 0.085))
    for net, t in in_tracks.items():
        a, b = multi[net]
        if t == M2_TRACK:       # met2 run along the contact row, via1 down at each group
            runs.append(Met2Run(net, t, tuple(g[0] for g in groups[net])))
            continue
        # on met2 where no output jumper crosses: less coupling to the output
        # wire on the P track just above, which couples unequally to OUT/OUTB
        if m2_trunks and t in IN_TRACKS and all(b + WIRE_CLEAR <= x - 0.3 or x + 0.3 + WIRE_CLEAR <= a
                                                for x in stub_x):
            runs.append(Met2Run(net, t, tuple(g[0] for g in groups[net])))
        else:
            wires.append(Wire(net, a, t, b, t))
        for g in groups[net]:
            x = g[0]
            lis.append(LiRect(net, x - LI_W / 2, gy, x + LI_W / 2, t + 0.085))
    landings = drops
    if bridge:
        wires, hops = _hops(name, wires, tabs, drops)
        runs += hops
        landings = drops + [Drop(h.net, x, h.y, h.y) for h in hops for x in h.xs]
    # a hop clears the wire's metal 1, not a jumper's or a hop end's landing pad
    if (exact_risers and free_tabs or bridge) and not _tabs_reachable(tabs, wires, landings, tpl):
        raise LayoutError(f"{name}: an output tab has no free access point")
    return wires, drops, lis, pads, runs


M1_HALF, M1_EXT = 0.115, 0.145      # metal-1 wire half-width and end extension past its mcon
ACCESS_PAD = (0.145, 0.115)         # met1 landing of an mcon on a tab (half x, half y)
M1_SPACE = 0.14
TAB_INSET = 0.06                    # the tab's li1 (contact strip) inside the load's diffusion
MCON_HALF = 0.085


def _tabs_reachable(tabs, wires, drops, tpl, boxes=()) -> bool:
    """Every output tab keeps an on-track point whose met1 landing clears
    other nets' metal 1 (naclint pin_access, judged on the drawn data);
    `boxes`: more metal 1 as (net, x0, y0, x1, y1)."""
    off, pitch = tpl.num("tracks", "y_offset"), tpl.num("tracks", "pitch")
    top = tpl.num("devices", "pdiff_y1")
    boxes = list(boxes) + [(w.net, min(w.x0, w.x1) - M1_EXT, min(w.y0, w.y1) - M1_HALF,
                            max(w.x0, w.x1) + M1_EXT, max(w.y0, w.y1) + M1_HALF) for w in wires]
    boxes += [(d.net, d.x - 0.16, y - 0.13, d.x + 0.16, y + 0.13) for d in drops for y in (d.y0, d.y1)]
    for net, x in tabs.items():
        ok = False
        for k in range(20):
            y = off + k * pitch
            # the access mcon (0.17) inside the tab's li1
            if not top - WP_LOAD + TAB_INSET + MCON_HALF <= y <= top - TAB_INSET - MCON_HALF:
                continue
            px0, py0, px1, py1 = x - ACCESS_PAD[0], y - ACCESS_PAD[1], x + ACCESS_PAD[0], y + ACCESS_PAD[1]
            if all(n == net or bx1 + M1_SPACE <= px0 or px1 + M1_SPACE <= bx0 or
                   by1 + M1_SPACE <= py0 or py1 + M1_SPACE <= by0 for n, bx0, by0, bx1, by1 in boxes):
                ok = True
                break
        if not ok:
            return False
    return True


HOP = 0.6                       # hop end to the tab's x-track: clears the pin's access pad
HOP_CLEAR = 0.47                # met2 pad half-widths (0.16 + 0.16) + met2 spacing (0.14)


def _hops(name, wires, tabs, drops):
    """A metal-1 wire on a P track that passes another net's output tab is cut
    there and hops over the tab on met2, so the pin keeps its on-track access
    point; the hop's ends keep clear of other nets' met2 jumpers."""
    out, hops = [], []
    for w in wires:
        if w.y0 not in P_TRACKS:
            out.append(w)
            continue
        # only tabs the wire passes over: one beside its end keeps the end's
        # landing pad either way (`_tabs_reachable` judges that one)
        cuts = sorted(x for m, x in tabs.items() if m != w.net and w.x0 < x < w.x1)
        a = w.x0
        for x in cuts:
            # a hop never reaches past the wire's own ends (its stack there
            # would crowd the wire's end landing, e.g. its jumper)
            l, r = round(max(x - HOP, w.x0), 3), round(min(x + HOP, w.x1), 3)
            # a jumper reaching this track crosses the hop; one ending below
            # it only clashes with the hop's end pads
            if any(d.net != w.net and (l - HOP_CLEAR < d.x < r + HOP_CLEAR if max(d.y0, d.y1) >= w.y0
                                       else min(abs(d.x - l), abs(d.x - r)) < HOP_CLEAR)
                   for d in drops):
                raise LayoutError(f"{name}: {w.net} cannot hop the tab at x={x}")
            if l > a:
                out.append(Wire(w.net, a, w.y0, l, w.y0))
            hops.append(Met2Run(w.net, w.y0, (l, r)))
            a = r
        if w.x1 > a:
            out.append(Wire(w.net, a, w.y0, w.x1, w.y0))
    return out, hops


# ---- gates driven by the cell's own outputs (a latch's hold pair) ----
# Such a gate's contact climbs in li1 straight up to its output's wire over
# the pmos row; the wire is stretched to reach it.  The riser may pass
# between a load's strips (over its poly) but keeps li1 spacing from the
# strips and the output tabs; placements that do not are refused.
FB_RISER_CLEAR = LI_W + 0.17    # riser centre to another li1's centre line (li.3 0.17)


def _feedback_gates(name, tabs, pads, loads_x, lp=LOAD_PITCH) -> dict[str, list[float]]:
    fb = {n: xs for n, xs in pads.items() if n in tabs}
    keep = []                   # li1 of the loads: strips and tabs, (x0, x1) centre lines
    for lx in loads_x:
        keep += [(lx - 0.23, lx), (lx + lp, lx + lp), (lx + 2 * lp, lx + 2 * lp + 0.23)]
    for n, xs in fb.items():
        for x in xs:
            if any(a - FB_RISER_CLEAR < x < b + FB_RISER_CLEAR for a, b in keep):
                raise LayoutError(f"{name}: gate of {n} at {x} too near a load's li1")
    return fb


def _down_gates(chains, outputs, tpl) -> dict[str, list[float]]:
    """Gates of one of `outputs` in a chain that also drains that net (hold
    pairs), by net: their li1 drops between the neighbouring contact strips
    (gate pitch 0.69: 0.175 li1 spacing each side) to the low trunk."""
    out: dict[str, list[float]] = {}
    for ch in chains:
        cols, gates = chain_columns(ch, tpl)
        drained = {net for _, net in cols}
        for x, g in gates:
            if g.net in outputs and g.net in drained:
                out.setdefault(g.net, []).append(x)
    return out


def _feedback_risers(fb, ptracks, dev) -> list[LiRect]:
    gy = dev["gate_pad_y"]
    return [LiRect(n, x - LI_W / 2, gy, x + LI_W / 2, ptracks[n] + 0.085)
            for n, xs in fb.items() for x in xs]


def _pin_tracks(pads: dict[str, list[float]], inputs, tpl) -> tuple[tuple[str, float], ...]:
    """Each input pin's li1 reaches the x-track nearest its first gate contact."""
    off, pitch = tpl.num("tracks", "x_offset"), tpl.num("tracks", "x_pitch")
    out = []
    for n in inputs:
        x = pads[n][0]
        k = round((x - off) / pitch)
        out.append((n, round(off + k * pitch, 3)))
    return tuple(out)


def _strip_y(ch: Chain, dev) -> float:
    """A y inside the chain's contact strip (its diffusion centre)."""
    if ch.kind == "n":
        return dev["ndiff_y0"] + ch.w / 2
    return dev["pdiff_y1"] - ch.w / 2


def _pair_items(p: Pair, flipped: bool) -> tuple:
    """One pair's contact nets and gates, left to right."""
    a, b = (p.on_true, Gate(p.inp, pitch=PAIR_PITCH)), (Gate(comp(p.inp), pitch=PAIR_PITCH), p.on_comp)
    items = (*a, p.src, *b) if not flipped else (b[1], b[0], p.src, a[1], a[0])
    if p.shared_drain:
        if p.on_true != p.on_comp or p.fingers != 1:
            raise LayoutError(f"pair {p.inp} at {p.src}: a shared drain needs one drain net "
                              "and one finger")
        items = (p.src, items[1], p.on_true, items[3], p.src)
    elif p.fingers == 2:  # src|G|drain|G|src|G|drain|G|src: each input's two
        # gate contacts stay neighbours (joined in li1), each drain one column
        ga, gb = items[1], items[3]
        items = (p.src, ga, items[0], ga, p.src, gb, items[4], gb, p.src)
    elif p.fingers != 1:
        raise LayoutError(f"pair {p.inp} at {p.src}: fingers must be 1 or 2, not {p.fingers}")
    return items


def is_group(entry) -> bool:
    """An order entry of several pairs drawn as one diffusion chain."""
    return isinstance(entry[0], tuple)


def _keys(entry) -> list:
    """The (tree, pair) keys an order entry places (none for a tail)."""
    if is_group(entry):
        return [k[:2] for k in entry if k[0] != "T"]
    return [] if entry[0] in ("T", "G") else [entry[:2]]


def _chains(trees, order, flips, tpl) -> tuple[list[Chain], float]:
    """Chains left to right in `order`: ("T", tree) is a tree's tail module,
    (tree, pair) one of its pairs, mirrored when `flips` says so, and a tuple
    of pair keys (or of tails) one diffusion chain in which neighbours share
    the contact column where their end nets are one net (an output drain
    shared by a sense and a hold pair, or two tails' VGND: one column, one
    chain gap less).  Returns the chains and the last contact's x."""
    x = tpl.num("devices", "first_contact_x")
    tail = Gate("RFN", l=L_TAIL)

    def items_of(key):
        if key[0] == "T":
            return ("VGND", tail, trees[key[1]].tail, tail, "VGND")
        return _pair_items(trees[key[0]].pairs[key[1]], flips[key[:2]])

    chains = []
    for entry in order:
        if entry[0] == "G":     # ("G", um): extra room before the next chain
            x += entry[1]
            continue
        keys = [k[:2] for k in entry] if is_group(entry) else [entry[:2]]
        kinds = {k[0] == "T" for k in keys}
        if len(kinds) > 1:
            raise LayoutError(f"chain {keys}: tails and pairs differ in W, one chain cannot hold both")
        items = ()
        for key in keys:
            nxt = items_of(key)
            if items and items[-1] != nxt[0]:
                raise LayoutError(f"chain {keys}: end nets {items[-1]} and {nxt[0]} "
                                  "cannot share a column")
            items = items + (nxt[1:] if items else nxt)
        ch = Chain("n", WN_TAIL if kinds == {True} else WN_PAIR, items, x0=x)
        chains.append(ch)
        x = chain_columns(ch, tpl)[0][-1][0] + CHAIN_GAP
    return chains, x - CHAIN_GAP


def _candidates(trees, name: str, limit: int = 3000):
    """Orders and mirrorings to try: each tree whole (tail, then its pairs),
    then pairs grouped by input, then seeded random ones, so the same data
    always gives the same layout."""
    import random
    rng = random.Random(name)
    idx = [(ti, pi) for ti, t in enumerate(trees) for pi in range(len(t.pairs))]
    natural = [k for ti, t in enumerate(trees) for k in [("T", ti)] + [(ti, pi) for pi in range(len(t.pairs))]]
    first_use = {}
    for ti, pi in idx:
        first_use.setdefault(trees[ti].pairs[pi].inp, len(first_use))
    grouped = [("T", ti) for ti in range(len(trees))] + \
        sorted(idx, key=lambda k: (first_use[trees[k[0]].pairs[k[1]].inp], k))
    none = {k: False for k in idx}
    yield natural, none
    yield grouped, none
    for i in range(limit):
        order = list(grouped if i % 2 else natural)
        if i < limit // 2:
            for _ in range(1 + i % 4):
                a, b = rng.randrange(len(order)), rng.randrange(len(order))
                order[a], order[b] = order[b], order[a]
        else:
            rng.shuffle(order)
        yield order, {k: rng.random() < 0.5 for k in idx}


def _load_sites(trees, chains, n_end, tpl, lp=LOAD_PITCH, overhang=0.5):
    """Load positions to try: each tree's loads centred over its output
    drains, then slid left and right together; with several trees, then
    each tree's loads slid on their own (fewest sites moved first), since
    one tree's feedback risers may need its loads where another's are not."""
    x0, grid = tpl.num("devices", "first_contact_x"), tpl.site_width
    drains = {}
    for ch in chains:
        for x, net in chain_columns(ch, tpl)[0]:
            drains.setdefault(net, []).append(x)
    base = []
    for tr in trees:
        xs = drains.get(tr.out[0], []) + drains.get(tr.out[1], [])
        c = sum(xs) / len(xs) - lp
        base.append(x0 + round((c - x0) / grid) * grid)
    steps = range(0, 2 * int(n_end / grid) + 2)
    offset = lambda k: (k + 1) // 2 * grid * (1 if k % 2 else -1)
    seen = set()

    def place(ks):
        xs, prev = [], None
        for b, k in zip(base, ks):
            lx = max(x0, b + offset(k))
            if prev is not None and lx < prev + 2 * lp + 0.92:
                lx = prev + 2 * lp + 0.92
            xs.append(round(lx, 3))
            prev = lx
        return xs
    together = [[k] * len(base) for k in steps]
    apart = sorted(itertools.product(steps, repeat=len(base)), key=lambda ks: (sum(ks), ks)) \
        if len(base) > 1 else []
    for ks in together:
        xs = place(ks)
        seen.add(tuple(xs))
        if xs[-1] + 2 * lp <= n_end + overhang:
            yield xs
    for ks in apart:
        xs = place(ks)
        if xs[-1] + 2 * lp <= n_end + overhang and tuple(xs) not in seen:
            seen.add(tuple(xs))
            yield xs


LOAD_SLIDE = 4                  # sites each tree's loads may slide from over its outputs


def _load_sites_each(trees, chains, n_end, tpl, lps, overhang=0.5):
    """Load positions to try, each tree's loads slid on their own (up to
    LOAD_SLIDE sites either way from over its output drains), nearest first;
    no two loads overlap.  `lps`: each tree's load pitch."""
    import itertools
    x0, grid = tpl.num("devices", "first_contact_x"), tpl.site_width
    drains = {}
    for ch in chains:
        for x, net in chain_columns(ch, tpl)[0]:
            drains.setdefault(net, []).append(x)
    base = []
    for tr, lp in zip(trees, lps):
        xs = drains.get(tr.out[0], []) + drains.get(tr.out[1], [])
        c = sum(xs) / len(xs) - lp
        base.append(x0 + round((c - x0) / grid) * grid)
    offs = sorted(itertools.product(range(-LOAD_SLIDE, LOAD_SLIDE + 1), repeat=len(trees)),
                  key=lambda o: (sum(map(abs, o)), o))
    for o in offs:
        xs = [round(b + k * grid, 3) for b, k in zip(base, o)]
        s = sorted(zip(xs, lps))
        if s[0][0] < x0 or any(q < p + 2 * lp + 0.92 for (p, lp), (q, _) in zip(s, s[1:])):
            continue
        if s[-1][0] + 2 * s[-1][1] <= n_end + overhang:
            yield xs


def _flips_only(trees, order, name: str):
    """A designer-given order: try every mirroring of its pairs (seeded
    sample beyond 2^9)."""
    import itertools
    import random
    placed = [k for e in order for k in (e if is_group(e) else [e])]
    if any(len(k) == 3 for k in placed):     # mirrorings given too: that one placement
        yield ([tuple(k[:2] for k in e) if is_group(e) else e[:2] for e in order],
               {k[:2]: bool(k[2]) for k in placed if k[0] not in ("T", "G")})
        return
    idx = [k for e in order for k in _keys(e)]
    if len(idx) <= 9:
        for bits in itertools.product((False, True), repeat=len(idx)):
            yield order, dict(zip(idx, bits))
    else:
        rng = random.Random(name)
        for _ in range(512):
            yield order, {k: rng.random() < 0.5 for k in idx}


def _load_chain(tr: Tree, lx: float, load: Gate, tabs: bool = False) -> Chain:
    """A tree's two loads: OUTB | RFP | VPWR | RFP | OUT from x = lx."""
    return Chain("p", WP_LOAD, (tr.out[1], load, "VPWR", load, tr.out[0]), x0=lx,
                 tabs=((tr.out[1], "left"), (tr.out[0], "right")) if tabs else ())


def _gate_clash(trees, chains, loads_x, loads, tpl) -> bool:
    """A load's RFP gate on the same column as an nmos gate would be drawn as
    one shared poly gate (generate.draw_gates refuses it)."""
    n_gates = {round(x, 3) for ch in chains for x, _ in chain_columns(ch, tpl)[1]}
    for tr, lx, load in zip(trees, loads_x, loads):
        ch = _load_chain(tr, lx, load)
        if any(round(x, 3) in n_gates for x, _ in chain_columns(ch, tpl)[1]):
            return True
    return False


def mcml_cell(name: str, trees: tuple[Tree, ...], *, inputs, outputs, verilog, pairs=None,
              order=None, pick: int = 0, m2_trunks: bool = False,
              load_pitch: float | tuple[float, ...] = LOAD_PITCH,
              low_outputs: bool = False, climb: bool = False, overhang: float = 0.5,
              tpl=None) -> CellSpec:
    """Place and route the trees: the `pick`-th placement that routes, in the
    deterministic candidate order (`python -m nac130.balance CELL` chooses
    `pick` by extracted OUT/OUTB capacitance).

    `order` (optional) fixes the left-to-right placement as a sequence of
    ("T", tree) and (tree, pair) indices; only mirrorings are searched then,
    unless each pair entry carries its mirroring as a third item
    (tree, pair, flipped).  `m2_trunks` draws input trunks clear of output
    jumpers on met2 instead of metal 1; `load_pitch` spreads the loads' contacts
    (and so the two output tabs) further apart (with `climb`, one pitch per
    tree may be given, so each tree's tabs land on its risers); `low_outputs` joins each
    output's drains on a metal-1 trunk over the nmos row with one jumper up
    (and drops its hold gates onto that trunk); `climb` lifts each output on
    an li1 riser beside a chain end instead and opens met2 over the upper
    band to input trunks (`mcml_climb`); `overhang` is how far (um) the last
    load's contacts may reach past the last nmos contact.  An `order` entry
    ("G", um) leaves that much extra room before the next chain."""
    tpl = tpl or _template.default()
    lps = tuple(load_pitch) if isinstance(load_pitch, tuple) else (load_pitch,) * len(trees)
    if len(lps) != len(trees) or (not climb and len(set(lps)) > 1):
        raise LayoutError(f"{name}: one load pitch per tree, and per tree only with climb")
    loads = tuple(Gate("RFP", l=L_LOAD, pitch=lp) for lp in lps)
    last_err = None
    # (wiring-length balance between OUT and OUTB was tried as a tie-break and
    # made the extracted skew worse: capacitance is what matters)
    best = None
    # a fully given placement is checked riser by riser against the loads' li1;
    # searched ones keep the coarser keep-out their chosen layouts were made with
    exact = bool(order) and any(len(k) == 3 for e in order for k in (e if is_group(e) else [e]))
    # first pass keeps every output tab free of the other outputs' met1 (pin
    # access), the second lets a wire hop a tab on met2; a cell that
    # cannot is still built, and naclint reports its pins
    passes = ((True, False),) if climb else ((True, False), (True, True), (False, False))
    sites = _load_sites_each if climb else _load_sites
    if climb:
        from . import mcml_climb    # (imports this module)
    for free_tabs, bridge in passes:
        cands = _flips_only(trees, list(order), name) if order else _candidates(trees, name)
        skip = pick
        for order_, flips in cands:
            try:
                chains, n_end = _chains(trees, order_, flips, tpl)
            except LayoutError as e:    # a mirroring whose grouped pairs cannot share a drain
                last_err = e
                continue
            if climb:
                try:            # the nmos row does not depend on the loads
                    nrow = mcml_climb.nmos_row(name, trees, chains, tpl)
                except LayoutError as e:
                    last_err = e
                    continue
            for loads_x in sites(trees, chains, n_end, tpl, lps if climb else lps[0], overhang):
                if _gate_clash(trees, chains, loads_x, loads, tpl):
                    continue
                try:
                    if climb:
                        routed = mcml_climb.route(name, trees, chains, loads_x, tpl, lps, nrow)
                    else:
                        routed = _route(name, trees, chains, loads_x, tpl, free_tabs=free_tabs,
                                        exact_risers=exact, bridge=bridge, m2_trunks=m2_trunks,
                                        lp=lps[0], low_outputs=low_outputs)
                except LayoutError as e:
                    last_err = e
                    continue
                if skip == 0:
                    best = (0.0, chains, loads_x, routed)
                    break
                skip -= 1
            if best is not None:
                break
        if best is not None:
            break
    if best is not None:
        _, chains, loads_x, (wires, drops, lis, pads, runs) = best
        pch = tuple(_load_chain(tr, lx, load, tabs=True) for tr, lx, load in zip(trees, loads_x, loads))
        declared = pairs or tuple((p, comp(p)) for p in (*inputs, *outputs) if not p.endswith("_N"))
        return CellSpec(name, "mcml", chains=(*chains, *pch), wires=tuple(wires),
                        drops=tuple(drops), lis=tuple(lis), runs=tuple(runs), inputs=inputs,
                        outputs=outputs, verilog=verilog, pin_x=_pin_tracks(pads, inputs, tpl),
                        pairs=declared)
    raise LayoutError(f"{name}: no placement routes ({last_err})")
