"""Bias tracks: each template bias net (``[bias] <net>_y``) is one met2 track at its
template y and width, spanning the cell edge to edge (where the layer itself
crosses an x-edge wrongly, the abutment check's edge finding reports it), never
touching a rail or another bias net; connectivity is traced through every layer and via
(`naclint.connect`).  A bias cell's pin declared as one net with
a bias net (registry `ties`, e.g. a current mirror's IREF = RFN) is that net."""
from __future__ import annotations

import klayout.db as kdb

from ..model import Finding
from .. import edges
from .base import Context, at, bias_nets, layout_cells, rail_nets, u

BRIEF = ("check.bias_tracks",)
ID = "bias"


def run(ctx: Context) -> list[Finding]:
    out: list[Finding] = []
    r = ctx.rules
    tracks = bias_nets(r)
    cells = layout_cells(ctx, ID)
    if not tracks:   # MCML-only: a template without bias tracks (a CMOS library)
        for name in cells:
            ctx.does_not_apply(ID, name, f"MCML check: the template ({r.template.path.name}) declares no bias tracks")
        return out
    layer = r.tpl_str("bias", "layer")
    rails = rail_nets(r)
    for name, c in cells.items():
        if c.boundary is None:
            ctx.does_not_apply(ID, name, "no cell boundary in the layout")
            continue
        with ctx.timed(name):
            b = c.boundary
            nets = ctx.nets(name)
            met = c.region(layer)
            # where the layer itself crosses an edge wrongly the abutment check reports it
            framed = kdb.Region()
            for f in edges.faults(ctx, edges.footprint(ctx, c), {}, layers=(layer,)):
                framed += f.missing
            for net, (yr, wr) in tracks.items():
                y0, y1 = u(yr.value - wr.value / 2), u(yr.value + wr.value / 2)
                want = kdb.Box(b.left, y0, b.right, y1)
                mine = nets.region(net, layer)
                if mine.is_empty():
                    out.append(at(name, ID, layer, want, yr, f"no {layer} of net {net} (no pin label on it?)"))
                    continue
                missing = (kdb.Region(want) - mine) - framed
                if not missing.is_empty():
                    out.append(at(name, ID, layer, missing, yr,
                                  f"{net} track does not cover y {yr.value - wr.value / 2:.3f}-"
                                  f"{yr.value + wr.value / 2:.3f} um from edge to edge"))
                # another net's met2 inside the track band
                near = ((met - mine) & kdb.Region(want.enlarged(0, u(r.lef(layer, "spacing").value) - 1))).merged()
                # a piece wholly inside the band is the track itself, cut off (reported as not covering)
                foreign = near - near.inside(kdb.Region(want))
                for pg in foreign.each():
                    out.append(at(name, ID, layer, pg, yr, f"other {layer} within spacing of the {net} track"))
            # connectivity: bias nets never share a component with a rail or each other
            names: dict[int, set[str]] = {}
            for text, lay, x, y in c.labels:
                k = nets.component_at(lay, x, y)
                if k is not None:
                    names.setdefault(k, set()).add(text)
            tied = dict(ctx.lib.ties.get(name, ()))   # a declared tie is not a short
            for k, nm in names.items():
                nm = {tied[t] if tied.get(t) in nm else t for t in nm}
                bias_here = nm & set(tracks)
                if bias_here and len(nm) > 1:
                    node = nets.node_of(k)
                    bad = sorted(nm - bias_here) or sorted(bias_here)
                    touching = "rail " if set(bad) & set(rails) else ""
                    out.append(at(name, ID, node[0], nets.poly[node], tracks[sorted(bias_here)[0]][0],
                                  f"bias net {'/'.join(sorted(bias_here))} connects to {touching}"
                                  f"{', '.join(bad)} through the layer/via graph"))
    return out
