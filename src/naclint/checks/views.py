"""Views agree: LEF vs GDS (+ Liberty, CDL).

Same pins in every view; same directions where views state them; LEF SIZE =
layout boundary; each LEF pin shape covered by same-net layout geometry;
Liberty area = LEF (else layout) area; layout devices = netlist devices (type,
gate net, source/drain nets; nets not on a port compare as '*').
"""
from __future__ import annotations

from collections import Counter

import klayout.db as kdb

from .. import connect, lvs_diff
from ..model import DBU, Finding
from ..rules import Rule
from .base import Context, at

BRIEF = ("check.lef_vs_gds",)
ID = "views"


def _rule(ctx: Context, view: str, what: str) -> Rule:
    files = ctx.lib.files.get(view, [])
    return Rule(what, 0.0, ", ".join(map(str, files)) or view)


def run(ctx: Context) -> list[Finding]:
    lib = ctx.lib
    out: list[Finding] = []
    for name in lib.cell_names:
        with ctx.timed(name):
            out += _cell(ctx, name)
    return out


def _cell(ctx: Context, name: str) -> list[Finding]:
    lib = ctx.lib
    out: list[Finding] = []
    cells = {v: lib.views[v][name] for v in lib.views if name in lib.views[v]}
    # pins in every view
    allpins: set[str] = set()
    for c in cells.values():
        allpins |= set(c.pins)
    for v, c in cells.items():
        for p in sorted(allpins - set(c.pins)):
            have = [w for w in cells if p in cells[w].pins]
            out.append(at(name, ID, "-", _pin_marker(cells, p), _rule(ctx, v, "pin set"),
                          f"pin {p} missing from the {v} view (present in {', '.join(have)})"))
    # directions
    for p in sorted(allpins):
        dirs = {v: c.pins[p].direction for v, c in cells.items()
                if p in c.pins and c.pins[p].direction and v != "gds"}
        if len(set(dirs.values())) > 1:
            v0 = sorted(dirs)[0]
            out.append(at(name, ID, "-", _pin_marker(cells, p), _rule(ctx, v0, "pin direction"),
                          f"pin {p} direction differs: " + ", ".join(f"{v} {d}" for v, d in sorted(dirs.items()))))
    lef, gds = cells.get("lef"), cells.get("gds")
    if lef and gds:
        if gds.boundary is None or lef.size is None or \
                (round(gds.boundary.width() * DBU, 4), round(gds.boundary.height() * DBU, 4)) != \
                (round(lef.size[0], 4), round(lef.size[1], 4)):
            gb = (gds.boundary.width() * DBU, gds.boundary.height() * DBU) if gds.boundary else None
            # where the two outlines differ (the LEF SIZE box placed at the layout's origin)
            lbox = kdb.Box(0, 0, int(round(lef.size[0] / DBU)), int(round(lef.size[1] / DBU))) if lef.size else None
            if lbox is not None and gds.boundary is not None:
                lbox = lbox.moved(gds.boundary.left, gds.boundary.bottom)
            diff = (kdb.Region(lbox) if lbox else kdb.Region()) ^ (kdb.Region(gds.boundary) if gds.boundary else kdb.Region())
            out.append(at(name, ID, "prBoundary", diff if not diff.is_empty() else None,
                          Rule("SIZE", 0.0, str(lef.source), lef.line),
                          f"LEF SIZE {lef.size} differs from the layout boundary {gb}"))
        nets = ctx.nets(name)
        tied_net = dict(lib.ties.get(name, ()))    # a tied pin's geometry is its bias net's
        for p, pin in lef.pins.items():
            for layer, reg in pin.shapes.items():
                if reg.is_empty():
                    continue
                net = tied_net.get(p, p)
                cover = nets.region(net, layer) + gds.pins.get(p, None).shapes.get(layer, kdb.Region()) \
                    if p in gds.pins else nets.region(net, layer)
                if layer not in connect.stack(ctx.rules.tech, gds)[0]:
                    cover = gds.region(layer) + (gds.pins[p].shapes.get(layer, kdb.Region()) if p in gds.pins else kdb.Region())
                    tl = ctx.rules.tech.layers.get(layer)
                    if gds.region(layer).is_empty() and tl is not None and tl.type == "MASTERSLICE":
                        # an undrawn well (substrate) is everywhere the drawn wells are not,
                        # past the cell's boundary too (a pwell pin under the rail overhangs it)
                        others = kdb.Region()
                        for n, t in ctx.rules.tech.layers.items():
                            if t.type == "MASTERSLICE" and n != layer:
                                others += gds.region(n)
                        extent = reg.bbox() + gds.boundary if gds.boundary is not None else reg.bbox()
                        cover = kdb.Region(extent) - others   # Box + Box: the joint bbox
                bad = reg - cover
                for pg in bad.merged().each():
                    out.append(at(name, ID, layer, pg, Rule("PIN shape", 0.0, str(lef.source), pin.line),
                                  f"LEF pin {p} shape not covered by layout geometry of net {p}"))
    lib_c = cells.get("liberty")
    if lib_c and lib_c.area is not None:
        ref = lef or gds
        size = ref.size if ref is not None else None
        if size is not None:
            area = size[0] * size[1]
            if abs(area - lib_c.area) > 1e-4 * max(1.0, area):
                out.append(at(name, ID, "-", None, Rule("area", 0.0, str(lib_c.source), lib_c.line),
                              f"Liberty area {lib_c.area} um^2 differs from {ref.view} area {area:.4f} um^2"))
    cdl = cells.get("cdl")
    if cdl and gds and cdl.devices:
        ports = set(cdl.ports)
        tied = dict(lib.ties.get(name, ()))     # layout names a tied pin's net by its bias net

        def pn(x: str) -> str:
            return tied.get(x, x) if x in ports else "*"
        want = Counter((d.kind, pn(d.g), tuple(sorted(pn(x) for x in (d.d, d.s)))) for d in cdl.devices)
        got_l = connect.devices(gds, ctx.nets(name))
        got = Counter((k, g, sd) for k, g, sd, _ in got_l)
        rule = Rule("devices", 0.0, str(cdl.source), cdl.line)
        diff = lvs_diff.compare(connect.device_graph(gds, ctx.nets(name)),
                                connect.netlist_graph(cdl, lib.ties.get(name, ())))
        boxes = [got_l[i][3] for i in diff.layout_devices]
        if got != want and not diff.swaps:
            out += _device_findings(name, got_l, got - want, want - got, rule)
        elif not diff.same:
            # one fault: the devices' own terminals agree, or two nets are crossed
            out.append(at(name, ID, "poly", boxes or None, rule,
                          "layout devices connect differently from the netlist: " + diff.describe()))
    return out


def _pin_marker(cells: dict, pin: str) -> kdb.Region | None:
    """The pin's shapes in a view that has them (layout first), to mark a pin finding."""
    for v in ("gds", "lef"):
        c = cells.get(v)
        if c is not None and pin in c.pins:
            reg = kdb.Region()
            for r in c.pins[pin].shapes.values():
                reg += r
            if not reg.is_empty():
                return reg
    return None


def _device_findings(name: str, got_l: list, extra: Counter, lacking: Counter, rule: Rule) -> list[Finding]:
    """Devices that differ terminal by terminal: one finding per gate (kind and gate
    net) naming the layout's and the netlist's s/d nets, marked at the layout's
    gates of that kind and net; gates only the netlist has are cell-level."""
    out = []
    sd = lambda ks: ", ".join(f"{n} x s/d {'/'.join(k[2])}" for k, n in sorted(ks.items()))  # noqa: E731
    for gate in sorted({k[:2] for k in extra} | {k[:2] for k in lacking}):
        mine = Counter({k: n for k, n in extra.items() if k[:2] == gate})
        theirs = Counter({k: n for k, n in lacking.items() if k[:2] == gate})
        what = f"{gate[0]}mos gate {gate[1]}"
        boxes = [b for k, g, s, b in got_l if (k, g) == gate and (k, g, s) in mine]
        if mine and theirs:
            msg = f"{what}: layout has {sd(mine)}, netlist has {sd(theirs)}"
        elif mine:
            msg = f"layout has {what} with {sd(mine)} the netlist lacks"
        else:
            msg = f"netlist has {what} with {sd(theirs)} the layout lacks"
        out.append(at(name, ID, "poly", boxes or None, rule, msg))
    return out
