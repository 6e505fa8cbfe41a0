"""Connectivity of a layout cell as a networkx graph.

Nodes are merged polygons of conductor layers (``sd`` = diffusion outside
gates, ``tap``, ``poly`` and the tech LEF's routing layers); edges join two
nodes a cut shape overlaps (licon below li1, then each tech LEF cut layer
between the routing layers it separates).  Pin labels name the components.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb
import networkx as nx

from .model import Cell
from .readers.techlef import Tech

FEOL = ("sd", "tap", "poly")          # conductors below the first routing layer
FEOL_CUT = "licon"                    # joins FEOL conductors to the first routing layer


@dataclass
class Nets:
    """The graph, node polygons and the net name of each node ('' = unnamed)."""

    graph: nx.Graph
    poly: dict[tuple[str, int], kdb.Polygon]
    net: dict[tuple[str, int], str] = field(default_factory=dict)
    comp: dict[tuple[str, int], int] = field(default_factory=dict)   # connected component of each node
    shorts: list[tuple[set[str], tuple[str, int]]] = field(default_factory=list)
    gates: list | None = None     # the MOS devices, once found (`gates`)

    def region(self, net: str, layer: str | None = None) -> kdb.Region:
        r = kdb.Region()
        for n, nm in self.net.items():
            if nm == net and (layer is None or n[0] == layer):
                r.insert(self.poly[n])
        return r

    def node_at(self, layer: str, x: int, y: int) -> tuple[str, int] | None:
        p = kdb.Point(x, y)
        for n, pg in self.poly.items():
            if n[0] == layer and pg.bbox().contains(p) and (pg.inside(p) or _on_edge(pg, p)):
                return n
        return None


def _on_edge(pg: kdb.Polygon, p: kdb.Point) -> bool:
    return any(e.contains(p) for e in pg.each_edge())


def stack(tech: Tech, cell: Cell) -> tuple[list[str], list[tuple[str, list[str], str]]]:
    """(conductor layers, [(cut, lower layers, upper layer)]) for this cell."""
    routing = [n for n in tech.routing()]
    conductors = list(FEOL) + routing
    cuts = [(FEOL_CUT, list(FEOL), routing[0])]
    for lo, hi in zip(routing, routing[1:]):
        c = tech.cut_between(lo, hi)
        if c:
            cuts.append((c, [lo], hi))
    return conductors, cuts


def conductor_regions(cell: Cell) -> dict[str, kdb.Region]:
    """Layer regions with diffusion split into source/drain (`sd`) outside poly."""
    regs = dict(cell.layers)
    regs["sd"] = cell.region("diff") - cell.region("poly")
    for key in cell.layers:   # a resistor marker (e.g. poly.short) splits its conductor
        layer, _, purpose = key.partition(".")
        if purpose and layer in regs:
            regs[layer] = regs[layer] - cell.layers[key]
    return regs


def extract(cell: Cell, tech: Tech, ties=()) -> Nets:
    conductors, cuts = stack(tech, cell)
    regs = conductor_regions(cell)
    g = nx.Graph()
    poly: dict[tuple[str, int], kdb.Polygon] = {}
    for layer in conductors:
        r = regs.get(layer)
        if r is None or r.is_empty():
            continue
        for i, pg in enumerate(r.merged().each()):
            poly[(layer, i)] = pg
            g.add_node((layer, i), layer=layer)
    by_layer: dict[str, list[tuple[str, int]]] = {}
    for n in poly:
        by_layer.setdefault(n[0], []).append(n)
    for cut, lows, high in cuts:
        cr = regs.get(cut)
        if cr is None or cr.is_empty():
            continue
        for cp in cr.merged().each():
            creg = kdb.Region(cp)
            cb = cp.bbox()
            lo = [n for l in lows for n in by_layer.get(l, ())
                  if poly[n].bbox().overlaps(cb) and not (kdb.Region(poly[n]) & creg).is_empty()]
            hi = [n for n in by_layer.get(high, ())
                  if poly[n].bbox().overlaps(cb) and not (kdb.Region(poly[n]) & creg).is_empty()]
            for a in lo:
                for b in hi:
                    g.add_edge(a, b, cut=cut)
    nets = Nets(g, poly)
    names: dict[int, set[str]] = {}
    comp_of: dict[tuple[str, int], int] = {}
    for k, comp in enumerate(nx.connected_components(g)):
        for n in comp:
            comp_of[n] = k
    nets.comp = comp_of
    for text, layer, x, y in cell.labels:
        n = nets.node_at(layer, x, y)
        if n is not None:
            names.setdefault(comp_of[n], set()).add(text)
    # a declared tie (pin, net): the pin's label names that net, not a short
    tied = dict(ties)
    for k, nm in names.items():
        names[k] = {tied[t] if tied.get(t) in nm else t for t in nm}
    for n, k in comp_of.items():
        nm = names.get(k)
        if nm:
            nets.net[n] = "/".join(sorted(nm))
    for k, nm in names.items():
        if len(nm) > 1:
            any_node = next(n for n, kk in comp_of.items() if kk == k)
            nets.shorts.append((nm, any_node))
    return nets


@dataclass(frozen=True)
class Gate:
    """A MOS device of a layout: its kind ('n'/'p'/'?'), gate box (diff & poly, dbu),
    and the conductor nodes at its gate (poly) and source/drain (sd)."""

    kind: str
    box: kdb.Box
    gate: tuple[tuple[str, int], ...]
    sd: tuple[tuple[str, int], ...]


def gates(cell: Cell, nets: Nets) -> list[Gate]:
    """The layout's MOS devices, in the order of the merged diff & poly shapes
    (found once per cell and kept on `nets`: the views check asks twice)."""
    if nets.gates is not None:
        return nets.gates
    out = []
    psdm, nsdm = cell.region("psdm"), cell.region("nsdm")
    for gp in (cell.region("diff") & cell.region("poly")).merged().each():
        gr = kdb.Region(gp)
        kind = "p" if not (psdm & gr).is_empty() else "n" if not (nsdm & gr).is_empty() else "?"
        grown = gr.sized(1)
        gate, sd = [], []
        for n, pg in nets.poly.items():
            if not pg.bbox().overlaps(gp.bbox().enlarged(1, 1)):
                continue
            if n[0] == "poly" and not (kdb.Region(pg) & gr).is_empty():
                gate.append(n)
            elif n[0] == "sd" and not (kdb.Region(pg) & grown).is_empty():
                sd.append(n)
        out.append(Gate(kind, gp.bbox(), tuple(gate), tuple(sd)))
    nets.gates = out
    return out


def devices(cell: Cell, nets: Nets) -> list[tuple[str, str, tuple[str, ...], kdb.Box]]:
    """MOS devices: (kind 'n'/'p', gate net, sorted s/d nets, gate box). Unnamed nets are '*'."""
    return [(g.kind, nets.net.get(g.gate[-1], "*") if g.gate else "*",
             tuple(sorted(nets.net.get(n, "*") for n in g.sd)), g.box) for g in gates(cell, nets)]


def _net_id(nets: Nets, node: tuple[str, int]) -> str:
    """A named net by its name, an unnamed one by its component ('#k')."""
    return nets.net.get(node) or f"#{nets.comp.get(node, -1)}"


def device_graph(cell: Cell, nets: Nets) -> nx.Graph:
    """Bipartite graph of MOS devices and the nets they touch (body left out).

    Device nodes carry `label` 'n'/'p'; net nodes carry their name, or '*' when
    unnamed; edges carry the roles ('g', 'sd') the net plays at the device.
    Comparing two such graphs for isomorphism compares connectivity, not just
    each device's own terminals."""
    g = nx.Graph()
    for i, d in enumerate(gates(cell, nets)):
        dev = ("dev", i)
        g.add_node(dev, label=d.kind)
        for n in d.gate:
            add_terminal(g, dev, _net_id(nets, n), "g")
        for n in d.sd:
            add_terminal(g, dev, _net_id(nets, n), "sd")
    return g


def netlist_graph(cdl: Cell, ties=()) -> nx.Graph:
    """The device/net graph of a netlist cell, shaped as `device_graph`'s: ports by
    name (a tied pin by its bias net), internal nets unnamed ('#name')."""
    ports, tied = set(cdl.ports), dict(ties)
    g = nx.Graph()
    for i, d in enumerate(cdl.devices):
        dev = ("dev", i)
        g.add_node(dev, label=d.kind)
        add_terminal(g, dev, tied.get(d.g, d.g) if d.g in ports else f"#{d.g}", "g")
        for x in (d.d, d.s):
            add_terminal(g, dev, tied.get(x, x) if x in ports else f"#{x}", "sd")
    return g


def add_terminal(g: nx.Graph, dev, net: str, role: str) -> None:
    """Join device node `dev` to net `net` (label: its name, or '*' if unnamed)."""
    node = ("net", net)
    if node not in g:
        g.add_node(node, label="*" if net.startswith("#") or net == "*" else net)
    roles = g.edges[dev, node]["roles"] + (role,) if g.has_edge(dev, node) else (role,)
    g.add_edge(dev, node, roles=tuple(sorted(roles)))


def same_circuit(a: nx.Graph, b: nx.Graph) -> bool:
    """Isomorphic with device kinds, net names and terminal roles matching."""
    return nx.is_isomorphic(a, b, node_match=lambda x, y: x["label"] == y["label"],
                            edge_match=lambda x, y: x["roles"] == y["roles"])

