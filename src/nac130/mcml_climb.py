"""Routing of MCML trees whose outputs climb in li1 (`mcml_cell(climb=True)`).

The default router (`mcml_tree._route`) lifts each output from the nmos row to
its load on a met2 jumper; a jumper crosses every horizontal met2 track, so the
upper band holds inputs on three metal-1 tracks and one met2 run only.  Here
each output climbs instead on an li1 riser one contact-grid step outside a
chain end whose contact is that output's drain (the gap between two chains;
the nearest gate contact is 0.575 away).  With no met2 jumper, met2 becomes a
second layer of horizontal trunks: over the upper band (`M2_UPPER`, reached
by the input's li1 riser and a via1 stack) and over the nmos row for internal
nets (`M2_NMOS`, a via1 stack on each contact strip).  A via stack's metal-1
pad blocks the metal-1 tracks it comes near, which the track fitter (`fit`)
books as part of the trunk's footprint.

Each output's drains join on an nmos-row trunk (as `low_outputs`); its riser
leaves the end drain's contact strip on an li1 bridge as tall as the strip
and climbs to the output's wire over the pmos row.  Both outputs of a tree
take one P track (which one is searched), so their li1 is alike: OUT and OUTB
must see alike loads (naclint compares their wiring layer by layer).
"""
from __future__ import annotations

import itertools

from .generate import LayoutError, chain_columns, contact_strip_y
from .spec import LiRect, Met2Run, Wire

# shared with the default router
from .mcml_tree import (IN_TRACKS, LI_W, M2_TRACK, N_TRACKS, OUT_TRACKS, P_TRACKS, RISER_CLEAR,
                        TAIL_PAD_KEEPOUT, WIRE_CLEAR, _strip_y, _tabs_reachable)

CLIMB_STEP = 0.23               # riser beside a chain end: one contact-grid step out
RISER_GAP = LI_W + 0.17         # two li1 risers, centre to centre (li.3)
PAD_CLEAR = 0.165 + LI_W / 2 + 0.17  # riser centre to a gate contact's li1 pad centre
M2_UPPER = (2.25, 2.65, 3.05)   # met2 trunks over the upper band: via1 pads 0.26 tall, 0.14 apart
M2_CLEAR = 0.16 + 0.16 + 0.14   # met2 run ends on one track: via pads' half widths + met2 spacing
STACK_M1_HALF = 0.145           # metal-1 pad of a via1 stack, half height (mcon enclosure)
STACK_M1_HALF_X = 0.16          # and half width (via1 enclosure)
M1_WIRE_HALF, M1_SPACE = 0.115, 0.14
TAB_KEEPOUT = 0.3               # other nets' metal 1 on a P track keeps off an output tab
M1 = "m1"
M2 = "m2"


def m1_tracks() -> tuple[float, ...]:
    return (*IN_TRACKS, *P_TRACKS)


def stack_blocks(y: float) -> tuple[float, ...]:
    """Metal-1 tracks a via1 stack at height y comes too near (its pad and
    a wire on the track closer than metal-1 spacing)."""
    return tuple(t for t in m1_tracks() if abs(t - y) < STACK_M1_HALF + M1_WIRE_HALF + M1_SPACE - 1e-9)


def fit(options: dict, clear: dict, name: str, blocked: dict | None = None) -> dict:
    """Give every net one of its options, none overlapping another net's on
    any track.  An option is a footprint: (track, a, b) items, track a
    (layer, y) key, [a, b] the x span it takes there (a == b: a via pad).
    Two items on one track keep `clear[track]` apart.  Exact search, nets in
    order of their leftmost item."""
    out: dict = {}
    for part in _apart(options, max(clear.values())):
        out.update(_fit_part({n: options[n] for n in part}, clear, name, blocked))
    return out


def _apart(options, gap):
    """Nets in groups that cannot meet: x reaches more than `gap` apart
    (each group is fitted on its own)."""
    reach = sorted((min(a for o in opts for _, a, _ in o), max(b for o in opts for _, _, b in o), n)
                   for n, opts in options.items())
    parts, end = [], None
    for a, b, n in reach:
        if end is None or a > end + gap:
            parts.append([])
            end = b
        parts[-1].append(n)
        end = max(end, b)
    return parts


def _fit_part(options, clear, name, blocked):
    order = sorted(options, key=lambda n: (min(a for opt in options[n] for _, a, _ in opt), str(n)))
    used: dict = {t: list(v) for t, v in (blocked or {}).items()}
    out: dict = {}

    def free(opt) -> bool:
        return all(b + clear[t] <= c or d + clear[t] <= a for t, a, b in opt for c, d in used.get(t, ()))

    def place(i: int) -> bool:
        if i == len(order):
            return True
        n = order[i]
        for k, opt in enumerate(options[n]):
            if not free(opt):
                continue
            for t, a, b in opt:
                used.setdefault(t, []).append((a, b))
            out[n] = k
            # forward check: every net still to place keeps a free option
            if all(any(free(o) for o in options[m]) for m in order[i + 1:]) and place(i + 1):
                return True
            for t, a, b in opt:
                used[t].remove((a, b))
            del out[n]
        return False

    if not place(0):
        raise LayoutError(f"{name}: nets {sorted(map(str, order))} do not fit the tracks")
    return out


def _columns(chains, tpl):
    """Contact columns of the nmos chains: per net, x of its sources/drains;
    x -> (net, chain) of each strip; tail gate x; each input's gate contacts;
    chain ends as (x, net, outward direction)."""
    sd, strips, tail_gates, pads, ends = {}, {}, [], {}, []
    for ch in chains:
        cols, gates = chain_columns(ch, tpl)
        if ch.kind != "n":
            continue
        for x, net in cols:
            if net != "VGND":
                sd.setdefault(net, []).append(x)
                strips[x] = (net, ch)
        ends += [(cols[0][0], cols[0][1], -1), (cols[-1][0], cols[-1][1], 1)]
        for x, g in gates:
            if g.net == "RFN":
                tail_gates.append(x)
            elif g.net != "RFP":
                pads.setdefault(g.net, []).append(x)
    return sd, strips, tail_gates, pads, ends


def load_li(trees, loads_x, lps) -> list[tuple[float, float, str]]:
    """li1 the loads draw in the pmos row, three per load (its OUTB tab and
    strip, its VPWR strip, its OUT strip and tab): centre lines a..b, net.
    `lps`: each tree's load pitch."""
    out = []
    for tr, x, lp in zip(trees, loads_x, lps):
        out += [(x - 0.23, x, tr.out[1]), (x + lp, x + lp, "VPWR"),
                (x + 2 * lp, x + 2 * lp + 0.23, tr.out[0])]
    return out


def clear_of(x: float, spans, gap: float) -> bool:
    return all(x <= a - gap or x >= b + gap for a, b in spans)


def climb_sites(trees, ends, pads, tabs, li):
    """For each output, the riser x's it may climb at: one step outside a
    chain end that is its drain, clear of every gate contact and of the
    loads' li1 (`load_li`); nearest its tab first."""
    gates = sorted(x for xs in pads.values() for x in xs)
    out = {}
    for tr in trees:
        for n in tr.out:
            xs = [round(x + d * CLIMB_STEP, 3) for x, net, d in ends if net == n]
            xs = [x for x in xs if x >= CLIMB_STEP and clear_of(x, [(g, g) for g in gates], PAD_CLEAR)
                  and all(_riser_meets(x, a, b, m == n) for a, b, m in li)]
            out[n] = sorted(xs, key=lambda x: (abs(x - tabs[n]), x))
    return out


def _riser_meets(x, a, b, own: bool) -> bool:
    """A riser at x beside load li1 spanning centre lines a..b: li1 spacing
    from another net's, and from its own either that or merged (touching)."""
    if own and a - LI_W <= x <= b + LI_W:
        return True
    return x <= a - RISER_CLEAR or x >= b + RISER_CLEAR


def climb_choices(trees, sites, tabs, sd):
    """Riser per output, per tree the pairs that give its two outputs the
    most alike metal 1 first (nmos-row trunk plus wire to the tab: OUT and
    OUTB must see alike loads); risers of different outputs keep li1 spacing."""
    def m1(n, x):
        return max(sd[n]) - min(sd[n]) + abs(x - tabs[n])
    per_tree = []
    for tr in trees:
        a, b = tr.out
        pairs = [(xa, xb) for xa in sites[a] for xb in sites[b] if abs(xa - xb) >= RISER_GAP]
        pairs.sort(key=lambda p: (round(abs(m1(a, p[0]) - m1(b, p[1])), 3), m1(a, p[0]) + m1(b, p[1]), p))
        per_tree.append([{a: xa, b: xb} for xa, xb in pairs])
    for combo in itertools.product(*per_tree):
        xs = sorted(x for d in combo for x in d.values())
        if all(q - p >= RISER_GAP for p, q in zip(xs, xs[1:])):
            yield {n: x for d in combo for n, x in d.items()}


def pad_groups(pads, cuts) -> dict[str, list[list[float]]]:
    """Neighbouring gate contacts of one input join in li1 along the contact
    row unless an output's riser climbs between them."""
    row = sorted((x, n) for n, xs in pads.items() for x in xs)
    groups: dict[str, list[list[float]]] = {}
    for i, (x, n) in enumerate(row):
        joined = i and row[i - 1][1] == n and not any(row[i - 1][0] < c < x for c in cuts)
        if joined:
            groups[n][-1].append(x)
        else:
            groups.setdefault(n, []).append([x])
    return groups


# Inputs try met2 first, and a trunk that passes under a load never takes
# metal 1 at 2.25: that runs 0.16 under the load's li1 and couples to OUT
# and OUTB far more than met2 does, and an input's two trunks must couple
# alike to the outputs (full adder: CI on metal 1 at 2.25 and CI_N on met2
# gave CO/CO_N 0.24-0.30 fF to CI vs 0.06-0.10 to CI_N, CI-arc skew 17-27 %;
# both on met2: 0.05-0.12 fF each)
UPPER_ORDER = ((M2, M2_TRACK), (M2, M2_UPPER[0]), (M2, M2_UPPER[1]), (M2, M2_UPPER[2]),
               (M1, IN_TRACKS[0]), (M1, P_TRACKS[0]), (M1, P_TRACKS[1]))


def input_options(net, groups, span, tabs, li, loads):
    """(track, footprint) options of an input's trunk, in `UPPER_ORDER`:
    met2 on the contact row and over the upper band, metal 1 on the upper
    tracks; risers into the pmos row must
    clear the loads' li1 (`li`); metal 1 on a P track keeps off other nets'
    tabs, and not at 2.25 under a load (`loads`: x extents)."""
    a, b = span
    xs = [g[0] for g in groups]
    under_load = any(a < q and p < b for p, q in loads)
    opts = []
    for layer, y in UPPER_ORDER:
        if layer == M1 and y in IN_TRACKS and under_load:
            continue
        if y >= P_TRACKS[0] - 0.01 and not all(clear_of(x, li, RISER_CLEAR) for x in xs):
            continue
        if layer == M1 and y in P_TRACKS and not clear_of_tabs(net, a, b, tabs):
            continue
        if layer == M1:
            opts.append(((layer, y), [((M1, y), a, b)]))
        else:
            pads_ = [] if y == M2_TRACK else [((M1, t), x, x) for x in xs for t in stack_blocks(y)]
            opts.append(((layer, y), [((M2, y), a, b)] + pads_))
    return opts


def clear_of_tabs(net, a, b, tabs) -> bool:
    return all(m == net or b + TAB_KEEPOUT <= x or x + TAB_KEEPOUT <= a for m, x in tabs.items())


def nmos_row(name, trees, chains, tpl) -> dict:
    """The nmos-row trunks of a placement (they do not depend on the loads)."""
    sd, _, tail_gates, _, _ = _columns(chains, tpl)
    return nmos_tracks(name, sd, {n for tr in trees for n in tr.out}, tail_gates)


def route(name, trees, chains, loads_x, tpl, lps, tracks=None):
    """Trunks, risers and wires for one placement with li1 output climbs;
    returns (wires, drops, lis, pads, runs) as `mcml_tree._route`.
    `lps`: each tree's load pitch; `tracks`: the placement's `nmos_row`,
    when already fitted."""
    dev = tpl["devices"]
    gy = dev["gate_pad_y"]
    sd, strips, tail_gates, pads, ends = _columns(chains, tpl)
    tracks = tracks or nmos_row(name, trees, chains, tpl)
    tabs = {}
    for tr, x, lp in zip(trees, loads_x, lps):
        tabs[tr.out[1]] = x - 0.23
        tabs[tr.out[0]] = x + 2 * lp + 0.23
    li = load_li(trees, loads_x, lps)
    sites = climb_sites(trees, ends, pads, tabs, li)
    if any(not s for s in sites.values()):
        raise LayoutError(f"{name}: an output has no chain end to climb beside")
    last = None
    for risers in climb_choices(trees, sites, tabs, sd):
        try:
            return _route_with(name, trees, tpl, gy, sd, strips, pads, tabs, li, risers, tracks)
        except LayoutError as e:
            last = e
    raise last or LayoutError(f"{name}: no two outputs' risers keep apart")


def _route_with(name, trees, tpl, gy, sd, strips, pads, tabs, li, risers, tracks):
    groups = pad_groups(pads, risers.values())
    multi = {n: (gs[0][0], gs[-1][0]) for n, gs in groups.items() if len(gs) > 1}
    # a riser that meets its own load's li1 needs no wire over the pmos row
    own = {n: [(a, b) for a, b, m in li if m == n] for n in tabs}
    pspans = {n: (min(risers[n], tabs[n]), max(risers[n], tabs[n])) for n in tabs
              if not any(a - LI_W <= risers[n] <= b + LI_W for a, b in own[n])}
    clear = {(M1, t): WIRE_CLEAR for t in m1_tracks()}
    clear.update({(M2, t): M2_CLEAR for t in (M2_TRACK, *M2_UPPER)})
    spans = [(a, b) for a, b, _ in li]
    extents = [(li[i][0], li[i + 2][1]) for i in range(0, len(li), 3)]     # each load, tab to tab
    in_opts = {n: input_options(n, groups[n], multi[n], tabs, spans, extents) for n in multi}
    # the two outputs of a tree on the two P tracks: which one is high is searched
    last = None
    for per_tree in itertools.product(P_TRACKS, repeat=len(trees)):
        ptrack = {n: t for tr, t in zip(trees, per_tree) for n in tr.out}
        options = {n: [[((M1, ptrack[n]), *pspans[n])]] for n in pspans}
        options.update({n: [fp for _, fp in in_opts[n]] for n in multi})
        try:
            pick = fit(options, clear, name)
        except LayoutError as e:
            last = e
            continue
        upper = {n: in_opts[n][pick[n]][0] for n in multi}
        out = _draw(sd, strips, tpl, gy, pspans, risers, ptrack, groups, multi, upper, tracks)
        wires, lis, runs = out
        if not _tabs_reachable(tabs, wires, [], tpl, _stack_pads(runs)):
            last = LayoutError(f"{name}: an output tab has no free access point")
            continue
        return wires, [], lis, pads, runs
    raise last


M2_NMOS = OUT_TRACKS            # met2 trunks over the nmos row (no jumper crosses it here)


def nmos_tracks(name, sd, outputs, tail_gates) -> dict:
    """Trunks over the nmos row, net -> ((layer, y), (a, b)): outputs on the
    two upper metal-1 tracks (OUT and OUTB alike), internal nets on any
    metal-1 track or on met2 above them, a via1 stack on each of the net's
    contact strips (its metal-1 pad takes the metal-1 track at that y there).
    The lowest metal-1 track keeps off the tail's RFN via pads."""
    spans = {n: (min(xs), max(xs)) for n, xs in sd.items()}
    options, keys = {}, {}
    for n, (a, b) in spans.items():
        ks = [(M1, t) for t in (OUT_TRACKS if n in outputs else N_TRACKS)]
        if n not in outputs:
            ks += [(M2, t) for t in M2_NMOS]
        keys[n] = ks
        options[n] = [[((M1, y), a, b)] if layer == M1 else
                      [((M2, y), a, b)] + [((M1, y), x, x) for x in sd[n]] for layer, y in ks]
    clear = {(M1, t): WIRE_CLEAR for t in N_TRACKS}
    clear.update({(M2, t): M2_CLEAR for t in M2_NMOS})
    blocked = {(M1, N_TRACKS[2]): [(x - TAIL_PAD_KEEPOUT, x + TAIL_PAD_KEEPOUT) for x in tail_gates]}
    pick = fit(options, clear, name, blocked)
    return {n: (keys[n][k], spans[n]) for n, k in pick.items()}


def _draw(sd, strips, tpl, gy, pspans, risers, ptrack, groups, multi, upper, tracks):
    dev = tpl["devices"]
    wires, lis, runs = [], [], []
    for net, ((layer, t), (a, b)) in tracks.items():
        if layer == M2:
            if b > a:
                runs.append(Met2Run(net, t, tuple(sd[net])))
        elif b > a:
            wires.append(Wire(net, a, t, b, t))
        for x in sd[net]:
            sy = _strip_y(strips[x][1], dev)
            lis.append(LiRect(net, x - LI_W / 2, min(t - 0.085, sy), x + LI_W / 2, max(t + 0.085, sy)))
    for net, xr in risers.items():
        lis += climb_li(net, xr, strips, ptrack[net], tpl)
    for net, (a, b) in pspans.items():
        wires.append(Wire(net, a, ptrack[net], b, ptrack[net]))
    for net, gs in groups.items():
        for g in gs:
            if len(g) > 1:
                lis.append(LiRect(net, g[0], gy - 0.085, g[-1], gy + 0.085))
    for net, (layer, y) in upper.items():
        xs = tuple(g[0] for g in groups[net])
        a, b = multi[net]
        if layer == M2:
            runs.append(Met2Run(net, y, xs))
        else:
            wires.append(Wire(net, a, y, b, y))
        if not (layer == M2 and y == M2_TRACK):
            lis += [LiRect(net, x - LI_W / 2, gy, x + LI_W / 2, y + 0.085) for x in xs]
    return wires, lis, runs


def climb_li(net, xr, strips, yp, tpl) -> list[LiRect]:
    """An output's li1 climb: a bridge from its end drain's contact strip,
    the strip's height (no notch between strip and riser), and the riser up
    to its wire on the P track."""
    xd = min(strips, key=lambda x: abs(x - xr))
    y0, y1 = contact_strip_y(strips[xd][1], tpl)
    a, b = sorted((xd, xr))
    return [LiRect(net, a - LI_W / 2, y0, b + LI_W / 2, y1),
            LiRect(net, xr - LI_W / 2, y0, xr + LI_W / 2, yp + 0.085)]


def _stack_pads(runs) -> list[tuple]:
    """The metal-1 pads of met2 runs' via stacks, (net, x0, y0, x1, y1)."""
    return [(r.net, x - STACK_M1_HALF_X, r.y - STACK_M1_HALF, x + STACK_M1_HALF_X, r.y + STACK_M1_HALF)
            for r in runs for x in r.xs]
