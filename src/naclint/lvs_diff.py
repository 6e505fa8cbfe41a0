"""Where a layout's device/net graph differs from its netlist's, in names.

Both graphs are the bipartite ones of `connect.device_graph`: device nodes
("dev", i) labelled 'n'/'p', net nodes ("net", name) labelled with the name or
'*' when unnamed, edges carrying the roles ('g', 'sd') a net plays at a device.

Colour refinement (1-dimensional Weisfeiler-Lehman) runs on both graphs with one
shared palette, so colours compare across them.  Named nets keep their name as
colour: they are the anchors both sides agree on, and a difference must not
spread through a rail to every device.  Isomorphism stays the final truth.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from itertools import combinations

import networkx as nx

from . import connect

MAX_SWAP_NETS = 12      # named nets tried pairwise as a swapped pair (66 pairs at most)
MAX_DESCRIBED = 3       # devices spelt out in the message before "and N more"
NO_TWIN = 10**6         # a device with no counterpart at all leads the message


@dataclass
class Diff:
    same: bool
    nets: list[str] = field(default_factory=list)             # named nets that differ, sorted
    layout_devices: list[int] = field(default_factory=list)   # i of ("dev", i) in the layout graph
    netlist_devices: list[int] = field(default_factory=list)
    swaps: list[tuple[str, str]] = field(default_factory=list)  # pairs whose exchange in the layout matches
    details: list[str] = field(default_factory=list)            # one clause per differing device

    def describe(self) -> str:
        if self.same:
            return "layout devices connect as the netlist's do"
        if not (self.nets or self.details):
            return ("layout devices connect differently from the netlist (graphs not isomorphic), "
                    "but colour refinement tells no device or net apart (regular structure)")
        head = f"nets {', '.join(self.nets)} differ" if self.nets else "devices differ"
        if self.swaps:
            head += (" (the layout matches the netlist with "
                     + " or ".join(f"{a}/{b}" for a, b in self.swaps) + " exchanged)")
        shown = self.details[:MAX_DESCRIBED]
        more = len(self.details) - len(shown)
        return head + (": " + "; ".join(shown) if shown else "") + (f"; and {more} more" if more > 0 else "")


def compare(layout: nx.Graph, netlist: nx.Graph) -> Diff:
    """Name the nets and devices where `layout` and `netlist` connect differently."""
    graphs = (layout, netlist)
    rounds = _refine(graphs)
    if not _told_apart(rounds) and connect.same_circuit(layout, netlist):
        return Diff(True)
    lay_roots, net_roots, first = _roots(rounds)
    if not (lay_roots or net_roots):
        return Diff(False)          # refinement is blind here (regular graphs): say so, name nothing
    since = _differing_nets(graphs, rounds)
    swaps = _swaps(layout, netlist, sorted(since, key=lambda x: (since[x], x))[:MAX_SWAP_NETS])
    if swaps:
        nets = sorted({x for p in swaps for x in p})
        touch = [sorted({d for x in nets if ("net", x) in g for d in g[("net", x)]}) for g in graphs]
        lay_devs = [d for d in lay_roots if d in touch[0]] or touch[0]
        net_devs = [d for d in net_roots if d in touch[1]] or touch[1]
    else:
        nets = sorted(x for x, r in since.items() if r == first)
        lay_devs, net_devs = lay_roots, net_roots
    details = _details(layout, netlist, rounds[1], lay_devs, net_devs) or \
        _details(layout, netlist, rounds[1], lay_roots, net_roots)
    return Diff(False, nets, [d[1] for d in lay_devs], [d[1] for d in net_devs], swaps, details)


def _named(g: nx.Graph, n) -> bool:
    return n[0] == "net" and g.nodes[n]["label"] != "*"


def _refine(graphs) -> list[list[dict]]:
    """Colourings per round, [round][graph][node] -> int, until the partition is stable."""
    palette: dict = {}

    def paint(sig) -> int:
        return palette.setdefault(sig, len(palette))

    col = [{n: paint((n[0], d["label"])) for n, d in g.nodes(data=True)} for g in graphs]
    rounds = [col]
    for _ in range(sum(len(g) for g in graphs)):     # each round that changes anything splits a class
        new = [{n: c[n] if _named(g, n) else
                paint((c[n], tuple(sorted((g.edges[n, m]["roles"], c[m]) for m in g[n]))))
                for n in g} for g, c in zip(graphs, col)]
        rounds.append(new)
        if len(set().union(*(c.values() for c in new))) == len(set().union(*(c.values() for c in col))):
            break
        col = new
    return rounds


def _told_apart(rounds) -> bool:
    """Refinement proves the graphs differ (a colour's count differs; a new colour
    encodes the old, so the last round holds every earlier difference)."""
    return Counter(rounds[-1][0].values()) != Counter(rounds[-1][1].values())


def _mismatched(cols: list[dict], side: int) -> set:
    """Devices of graph `side` whose colour class has another size in the other graph."""
    counts = [Counter(c for n, c in cs.items() if n[0] == "dev") for cs in cols]
    return {n for n, c in cols[side].items() if n[0] == "dev" and counts[0][c] != counts[1][c]}


def _roots(rounds) -> tuple[list, list, int]:
    """(layout devices, netlist devices, round) of the difference's root: of the devices
    mismatched in the stable colouring, those mismatched since the earliest round, not
    the ones that only see the difference later through a shared net."""
    since: list[dict] = [{}, {}]
    for r, cols in enumerate(rounds):
        for side in (0, 1):
            since[side] = {d: since[side].get(d, r) for d in _mismatched(cols, side)}
    first = min((r for s in since for r in s.values()), default=len(rounds) - 1)
    lay, net = (sorted(d for d, r in s.items() if r == first) for s in since)
    return lay, net, first


def _differing_nets(graphs, rounds) -> dict[str, int]:
    """Named nets whose neighbours (role, device colour) differ in the stable colouring,
    each with the round since which they differ."""
    since: dict[str, int] = {}
    for r, cols in enumerate(rounds):
        sig = [{g.nodes[n]["label"]: sorted((g.edges[n, m]["roles"], c[m]) for m in g[n])
                for n in g if _named(g, n)} for g, c in zip(graphs, cols)]
        since = {x: since.get(x, r) for x in set(sig[0]) | set(sig[1]) if sig[0].get(x) != sig[1].get(x)}
    return since


def _swaps(layout: nx.Graph, netlist: nx.Graph, nets: list[str]) -> list[tuple[str, str]]:
    """Pairs of `nets` whose names, exchanged in the layout, make it match: the usual
    cause (labels or pins crossed) and the fewest nets that explain the difference.
    Refinement screens each try; only those it cannot tell apart go to isomorphism."""
    out = []
    for x, y in combinations([x for x in nets if ("net", x) in layout], 2):
        g = layout.copy()
        g.nodes[("net", x)]["label"], g.nodes[("net", y)]["label"] = y, x
        if not _told_apart(_refine((g, netlist))) and connect.same_circuit(g, netlist):
            out.append(tuple(sorted((x, y))))
    return sorted(out)


def _gate(g: nx.Graph, d) -> str:
    return "/".join(sorted(g.nodes[n]["label"] for n in g[d] if "g" in g.edges[d, n]["roles"])) or "?"


def _sd_views(g: nx.Graph, d) -> Counter:
    """Each s/d net of `d`: its name, or the gate nets of the other devices on it."""
    out = Counter()
    for n in g[d]:
        if "sd" not in g.edges[d, n]["roles"]:
            continue
        label = g.nodes[n]["label"]
        out[label if label != "*" else tuple(sorted(_gate(g, o) for o in g[n] if o != d))] += 1
    return out


def _say(views: Counter) -> str:
    parts = []
    for v in sorted(views, key=str):
        if isinstance(v, str):
            parts.append(f"net {v}")
        else:
            parts.append("gates " + ", ".join(dict.fromkeys(v)) if v else "no other device")
    return " and ".join(parts) or "nothing"


def _distance(a: Counter, b: Counter) -> int:
    return sum(((a - b) + (b - a)).values())


def _names(views: Counter) -> Counter:
    """The net and gate names in s/d views, counted."""
    out = Counter()
    for view, n in views.items():
        for x in (view,) if isinstance(view, str) else view:
            out[x] += n
    return out


def _details(layout, netlist, terminals: list[dict], lay_devs, net_devs) -> list[str]:
    """One clause per layout device whose s/d neighbours differ from its netlist
    counterpart's (same kind and terminals: same round-1 colour), then netlist
    devices with no layout counterpart.  Devices that differ only further out say
    nothing a designer can use, so they are left out."""
    out, used = [], set()
    for d in sorted(lay_devs, key=lambda d: (_gate(layout, d), d)):
        kind, gate, lv = layout.nodes[d]["label"], _gate(layout, d), _sd_views(layout, d)
        twins = [e for e in netlist if e[0] == "dev" and terminals[1][e] == terminals[0][d] and e not in used]
        if not twins:
            out.append((NO_TWIN, f"layout {kind}mos gate {gate} (s/d {_say(lv)}) "
                                 "has no netlist device with its terminals"))
            continue
        # the nearest twin, a differing one first
        e = min(twins, key=lambda e: (e not in net_devs, _distance(lv, _sd_views(netlist, e)), e[1]))
        used.add(e)
        nv = _sd_views(netlist, e)
        if lv != nv:
            out.append((_distance(_names(lv), _names(nv)),
                        f"layout {kind}mos gate {gate} shares s/d with {_say(lv - nv)}, "
                        f"netlist with {_say(nv - lv)}"))
    lay_terms = {terminals[0][d] for d in layout if d[0] == "dev"}
    for e in net_devs:
        if terminals[1][e] not in lay_terms:
            out.append((NO_TWIN, f"netlist {netlist.nodes[e]['label']}mos gate {_gate(netlist, e)} "
                                 f"(s/d {_say(_sd_views(netlist, e))}) has no layout device with its terminals"))
    # the device that moved most first (the devices it left or joined differ by one gate each);
    # parallel fingers say the same thing: once, with their count
    out.sort(key=lambda x: -x[0])
    return [f"{n} x {c}" if n > 1 else c for c, n in Counter(c for _, c in out).items()]
