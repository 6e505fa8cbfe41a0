"""Differential pairs: declared (true, complement) pins exist in every view; for
output pairs the wiring of the two nets is compared per layer (area, um^2) and,
with Magic, the extracted total capacitance of each output (``ext2spice cthresh
0``: a node's total is the sum of every capacitor on it).  Both must match within
the template's stated MCML tolerance ([mcml] skew_tolerance: OUT and OUTB switch
alike only when they see alike loads).  Magic missing or failing is an error;
with pex off (--no-pex) the extracted part is reported not applicable."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from ..errors import ToolFailure
from ..model import DBU, Finding
from ..rules import Rule
from .base import Context, at

BRIEF = ("check.diff_pairs", "check.diff_cap")
ID = "differential"
EXTRACTED_C = "differential.extracted_c"   # ctx.ran / not_applicable key of the extracted-C part
_UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _is_output(ctx: Context, cell: str, pin: str) -> bool:
    for v in ("lef", "liberty", "cdl"):
        c = ctx.lib.views.get(v, {}).get(cell)
        if c and pin in c.pins and c.pins[pin].direction:
            return c.pins[pin].direction == "output"
    try:
        import importlib
        mod, _, attr = (ctx.lib.pairs_source or ":").partition(":")
        reg = getattr(importlib.import_module(mod), attr or "ALL") if mod else {}
        return pin in getattr(reg.get(cell), "outputs", ())
    except (ImportError, AttributeError):   # no registry: not known as an output
        return False


def parse_caps(spice: Path) -> dict[str, float]:
    """Total capacitance (F) per node of a Magic ``cthresh 0`` netlist."""
    tot: dict[str, float] = {}
    for ln in spice.read_text(errors="replace").splitlines():
        w = ln.split()
        if len(w) >= 4 and w[0][:1].upper() == "C":
            m = re.fullmatch(r"([0-9.eE+-]+)([afpnum]?)F?", w[3], re.I)
            if not m:
                continue
            v = float(m.group(1)) * _UNIT.get(m.group(2).lower(), 1.0)
            for n in w[1:3]:
                tot[n] = tot.get(n, 0.0) + v
    return tot


def extracted_caps(ctx: Context, cell: str) -> dict[str, float]:
    """Total capacitance (F) per node of `cell`, extracted by Magic; ToolFailure
    when Magic is missing or its extraction fails."""
    if shutil.which("magic") is None:
        raise ToolFailure("magic not found on PATH: the extracted-capacitance check needs it "
                          "(--no-pex turns that part off)")
    from nac130.signoff import magic
    gds = Path(ctx.lib.files["gds"][0]).resolve()
    wd = (ctx.workdir / "pex" / cell).resolve()
    res = magic.extract(gds, cell, wd, parasitic=True)
    if not res.ok or res.spice is None:
        raise ToolFailure(f"Magic extraction of {cell} failed: {res.message} (log {res.log})")
    return parse_caps(res.spice)


def _mismatch(a: float, b: float) -> float:
    m = (a + b) / 2
    return abs(a - b) / m if m > 0 else 0.0


def run(ctx: Context) -> list[Finding]:
    out: list[Finding] = []
    lib = ctx.lib
    for cell, pairs in lib.pairs.items():
        if not pairs:   # MCML-only: nothing declared differential in this cell
            ctx.does_not_apply(ID, cell, "MCML check: no declared true/complement pairs "
                                         f"({lib.pairs_source or 'no registry'}, Liberty complementary_pin)")
            continue
        with ctx.timed(cell):
            out += _declared(ctx, cell, pairs)
            out += _output_pairs(ctx, cell, pairs)
    return out


def _declared(ctx: Context, cell: str, pairs: list[tuple[str, str]]) -> list[Finding]:
    """Both pins of every declared pair in every view; Liberty's complementary_pin agrees."""
    out: list[Finding] = []
    src = Rule("declared pairs", 0.0, ctx.lib.pairs_source or "Liberty complementary_pin")
    for v, cells in ctx.lib.views.items():
        if cell not in cells:
            continue
        c = cells[cell]
        for t, f in pairs:
            for p in (t, f):
                if p not in c.pins:
                    out.append(at(cell, ID, "-", None, src, f"declared pair {t}/{f}: {p} missing from the {v} view"))
        if c.complements:
            for t, f in pairs:
                if t in c.complements and c.complements[t] != f:
                    out.append(at(cell, ID, "-", None, src, f"Liberty complementary_pin of {t} is "
                                                            f"{c.complements[t]}, declared {f}"))
    return out


def _output_pairs(ctx: Context, cell: str, pairs: list[tuple[str, str]]) -> list[Finding]:
    """Output pairs of the layout: wiring per layer, then extracted capacitance."""
    if cell not in ctx.gds():
        ctx.does_not_apply(EXTRACTED_C, cell, "not in the gds view: no layout to extract")
        return []
    outs = [(t, f) for t, f in pairs if _is_output(ctx, cell, t) and _is_output(ctx, cell, f)]
    if not outs:
        ctx.does_not_apply(EXTRACTED_C, cell, "no declared output pair (its pairs are inputs)")
        return []
    tol = ctx.rules.tpl("mcml", "skew_tolerance")
    return _wiring(ctx, cell, outs, tol) + _extracted(ctx, cell, outs, tol)


def _wiring(ctx: Context, cell: str, outs: list[tuple[str, str]], tol: Rule) -> list[Finding]:
    """Each output pair's wiring area, layer by layer."""
    out: list[Finding] = []
    nets = ctx.nets(cell)
    layers = sorted({n[0] for n in nets.poly})
    for t, f in outs:
        for layer in layers:
            rt, rf = nets.region(t, layer), nets.region(f, layer)
            at_, af = rt.area() * DBU * DBU, rf.area() * DBU * DBU
            if _mismatch(at_, af) > tol.value:
                big, reg = (t, rt) if at_ > af else (f, rf)
                out.append(at(cell, ID, layer, reg, tol,
                              f"output pair {t}/{f}: {layer} area {at_:.4f} vs {af:.4f} um^2 "
                              f"({_mismatch(at_, af):.1%} apart, more on {big})"))
    return out


def _extracted(ctx: Context, cell: str, outs: list[tuple[str, str]], tol: Rule) -> list[Finding]:
    """Each output pair's extracted total capacitance (Magic), unless pex is off."""
    if not ctx.options.get("pex", True):
        ctx.does_not_apply(EXTRACTED_C, cell, "--no-pex: Magic capacitance extraction is off, "
                                              "output pair capacitance not measured")
        return []
    caps = extracted_caps(ctx, cell)
    out: list[Finding] = []
    for t, f in outs:
        if t not in caps or f not in caps:
            out.append(at(cell, ID, "-", None, tol, f"extraction has no node {t if t not in caps else f}"))
            continue
        mm = _mismatch(caps[t], caps[f])
        if mm > tol.value:
            heavy = t if caps[t] > caps[f] else f     # marked by its wiring: where the extra load is
            out.append(at(cell, ID, "-", ctx.nets(cell).region(heavy), tol,
                          f"output pair {t}/{f}: extracted C {caps[t] * 1e15:.3f} vs "
                          f"{caps[f] * 1e15:.3f} fF ({mm:.1%} apart, more on {heavy})"))
    ctx.record(EXTRACTED_C, cell)
    return out
