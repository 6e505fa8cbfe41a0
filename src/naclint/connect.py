"""Connectivity of a layout cell.

Nets are traced by klayout.db's net extractor (`LayoutToNetlist`, flat), in C++:
conductor layers (``sd`` = diffusion outside gates, ``tap``, ``poly`` and the tech
LEF's routing layers) joined by cut layers (licon below li1, then each tech LEF
cut layer between the routing layers it separates).  A cut joins the conductors
it overlaps, never one it only touches: each cut shape is shrunk by one database
unit, so it touches exactly what it overlapped.  Pin labels name the nets.

The node view (`Nets.poly`: merged polygons per conductor layer, their net and
component), which the device comparison and the bias check read, is built on
first use only: a big cell whose checks ask only for named nets' shapes never
holds one Python object per shape.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb
import networkx as nx

from .model import DBU, Cell
from .readers.techlef import Tech

FEOL = ("sd", "tap", "poly")          # conductors below the first routing layer
FEOL_CUT = "licon"                    # joins FEOL conductors to the first routing layer


@dataclass
class Nets:
    """The extracted nets of one cell: shapes by net name, and (on first use) the
    node view: merged polygons per conductor layer, with their net and component."""

    l2n: kdb.LayoutToNetlist
    layers: dict[str, kdb.Region]                  # conductor layer -> its (registered) shapes
    by_name: dict[str, list] = field(default_factory=dict)      # net name -> extracted nets
    names: dict[int, set[str]] = field(default_factory=dict)    # component -> its label names
    shorts: list[tuple[set[str], int]] = field(default_factory=list)   # (names, component)
    gates: list | None = None     # the MOS devices, once found (`gates`)
    _nodes: tuple | None = None
    _regions: dict = field(default_factory=dict)

    def region(self, net: str, layer: str | None = None) -> kdb.Region:
        """Net `net`'s merged shapes on `layer` (every conductor layer when None)."""
        key = (net, layer)
        if key not in self._regions:
            r = kdb.Region()
            for lay in ((layer,) if layer is not None else tuple(self.layers)):
                if lay in self.layers:
                    part = kdb.Region()
                    for n in self.by_name.get(net, ()):
                        part += self.l2n.shapes_of_net(n, self.layers[lay], True)
                    r += part.merged()
            self._regions[key] = r
        return self._regions[key].dup()

    def _node_view(self) -> tuple:
        if self._nodes is None:
            poly: dict[tuple[str, int], kdb.Polygon] = {}
            comp: dict[tuple[str, int], int] = {}
            net: dict[tuple[str, int], str] = {}
            for layer, r in self.layers.items():
                for i, pg in enumerate(r.merged().each()):
                    node = (layer, i)
                    poly[node] = pg
                    found = self.l2n.probe_net(r, next(pg.each_point_hull()))
                    comp[node] = found.cluster_id if found is not None else -1 - len(comp)
                    names = self.names.get(comp[node])
                    if names:
                        net[node] = "/".join(sorted(names))
            self._nodes = (poly, comp, net)
        return self._nodes

    @property
    def poly(self) -> dict[tuple[str, int], kdb.Polygon]:
        """Merged polygon of every node (layer, index)."""
        return self._node_view()[0]

    @property
    def comp(self) -> dict[tuple[str, int], int]:
        """Component (net) of every node."""
        return self._node_view()[1]

    @property
    def net(self) -> dict[tuple[str, int], str]:
        """Net name of every named node."""
        return self._node_view()[2]

    def component_at(self, layer: str, x: int, y: int) -> int | None:
        """The component of the `layer` shape at (x, y) (dbu; inside or on its edge)."""
        r = self.layers.get(layer)
        if r is None:
            return None
        found = self.l2n.probe_net(r, kdb.Point(x, y))
        return None if found is None else found.cluster_id

    def node_of(self, k: int) -> tuple[str, int] | None:
        """The first node (conductor layer order, then position) of component `k`."""
        return next((n for n, c in self.comp.items() if c == k), None)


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
    l2n = kdb.LayoutToNetlist(cell.name or "TOP", DBU)
    # the extractor keeps its own copy of what is registered: ours go as soon as it has them
    regs = conductor_regions(cell)
    for layer in conductors:
        r = regs.get(layer)
        if r is not None and not r.is_empty():
            l2n.register(r, layer)
    for cut, _, high in cuts:
        cr = regs.get(cut)
        if cr is None or cr.is_empty() or l2n.layer_by_name(high) is None:
            continue
        # overlap, not touch: each cut shape shrunk by 1 dbu touches exactly what it overlapped
        raw = cr.dup()
        raw.merged_semantics = False
        l2n.register(raw.sized(-1), cut)
    del regs
    layers = {n: l2n.layer_by_name(n) for n in conductors if l2n.layer_by_name(n) is not None}
    for r in layers.values():
        l2n.connect(r)
    for cut, lows, high in cuts:
        cr = l2n.layer_by_name(cut)
        if cr is None:
            continue
        for lo in lows:
            if lo in layers:
                l2n.connect(layers[lo], cr)
        l2n.connect(cr, layers[high])
    l2n.extract_netlist()
    nets = Nets(l2n, layers)
    found: dict[int, object] = {}
    names: dict[int, set[str]] = {}
    for text, layer, x, y in cell.labels:
        r = layers.get(layer)
        n = l2n.probe_net(r, kdb.Point(x, y)) if r is not None else None
        if n is not None:
            found[n.cluster_id] = n
            names.setdefault(n.cluster_id, set()).add(text)
    # a declared tie (pin, net): the pin's label names that net, not a short
    tied = dict(ties)
    for k, nm in names.items():
        names[k] = {tied[t] if tied.get(t) in nm else t for t in nm}
    nets.names = names
    for k, nm in names.items():
        nets.by_name.setdefault("/".join(sorted(nm)), []).append(found[k])
        if len(nm) > 1:
            nets.shorts.append((nm, k))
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

