"""Assemble a `Library` and its `Rules` from input paths (or a manifest).

A view that was not given is simply absent (reported once as a note); a view
whose file is missing or malformed, or a cell missing from a given view, is an
InputError naming the file.
"""
from __future__ import annotations

import importlib
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import rules as _rules
from .errors import InputError
from .model import Library
from .readers import gds as _gds, layers as _layers, lef as _lef, liberty as _lib, spice as _spice, techlef as _tlef


@dataclass
class Inputs:
    """Paths naclint reads. Kit files default to $PDK_ROOT/sky130A."""

    gds: Path | None = None
    lef: Path | None = None
    techlef: Path | None = None
    cdl: list[Path] = field(default_factory=list)
    liberty: Path | None = None
    template: Path | None = None
    deck: Path | None = None
    magic: Path | None = None
    lyp: Path | None = None
    pairs: str | None = "nac130.cells:ALL"     # module:attr of a registry with .pairs per cell
    cells: list[str] | None = None             # restrict to these cells
    rules: dict[str, float] = field(default_factory=dict)   # numbers the manifest states
    rules_source: str = ""
    missing: str = "error"    # a cell missing from a view: "error" (bad input) or "report" (listed)


MANIFEST_KEYS = {"gds", "lef", "techlef", "cdl", "liberty", "template", "deck", "magic", "lyp",
                 "pairs", "cells", "rules", "missing"}


def _expand(path: Path, value: str) -> str:
    """${VAR} in a manifest path (e.g. ${PDK_ROOT} to read a kit library in place)."""
    out = os.path.expandvars(value)
    if "$" in out:
        raise InputError(path, f"unset environment variable in '{value}'")
    return out


def read_manifest(path: Path) -> Inputs:
    """TOML manifest: keys of `Inputs`; relative paths resolve against the manifest's folder."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except OSError as e:
        raise InputError(path, f"cannot read manifest ({e.strerror})") from None
    except tomllib.TOMLDecodeError as e:
        raise InputError(path, f"malformed manifest: {e}") from None
    bad = set(raw) - MANIFEST_KEYS
    if bad:
        raise InputError(path, f"unknown manifest key(s): {', '.join(sorted(bad))}")
    base = path.parent
    p = lambda v: (base / _expand(path, v)) if v else None  # noqa: E731
    cdl = raw.get("cdl", [])
    cdl = [cdl] if isinstance(cdl, str) else cdl
    missing = raw.get("missing", "error")
    if missing not in ("error", "report"):
        raise InputError(path, f"missing = '{missing}': expected 'error' or 'report'")
    return Inputs(gds=p(raw.get("gds")), lef=p(raw.get("lef")), techlef=p(raw.get("techlef")),
                  cdl=[base / _expand(path, c) for c in cdl], liberty=p(raw.get("liberty")),
                  template=p(raw.get("template")), deck=p(raw.get("deck")), magic=p(raw.get("magic")),
                  lyp=p(raw.get("lyp")), pairs=raw.get("pairs", "nac130.cells:ALL") or None,
                  cells=raw.get("cells"), rules={k: float(v) for k, v in raw.get("rules", {}).items()},
                  rules_source=str(path), missing=missing)


def default_techlef() -> Path:
    return _layers.pdk_file("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


def _template(path: Path | None):
    from nac130 import template as _t
    try:
        return _t.load(path) if path else _t.load()
    except _t.TemplateError as e:
        msg = str(e)
        raise InputError(None, msg) from None


def _pairs(spec: str | None) -> tuple[dict[str, list[tuple[str, str]]], str]:
    if not spec:
        return {}, ""
    mod, _, attr = spec.partition(":")
    try:
        reg = getattr(importlib.import_module(mod), attr or "ALL")
    except Exception as e:  # noqa: BLE001 - any failure of the registry is bad input
        msg = str(e).splitlines()[0] if str(e) else type(e).__name__
        raise InputError(None, f"cannot load the pair registry {spec}: {msg[:200]}") from None
    return {n: (list(getattr(s, "pairs", ()) or ()), list(getattr(s, "ties", ()) or ()))
            for n, s in reg.items()}, spec


def load(inp: Inputs) -> tuple[Library, _rules.Rules, list[str]]:
    """Read every given view; return (library, rules, notes)."""
    notes: list[str] = []
    tech = _tlef.read(inp.techlef or default_techlef())
    tpl = _template(inp.template)
    extra = {k: _rules.Rule(k, v, inp.rules_source) for k, v in inp.rules.items()}
    rules = _rules.load(tech, tpl, inp.deck, inp.magic, extra)
    lib = Library()
    table = _layers.load(inp.lyp) if inp.lyp else _layers.load()
    if inp.gds:
        lib.views["gds"] = _gds.read(inp.gds, table)
        lib.files["gds"] = [Path(inp.gds)]
    if inp.lef:
        lib.views["lef"] = _lef.read(inp.lef, set(tech.layers))
        lib.files["lef"] = [Path(inp.lef)]
    if inp.liberty:
        lib.views["liberty"] = _lib.read(inp.liberty)
        lib.files["liberty"] = [Path(inp.liberty)]
    if inp.cdl:
        lib.views["cdl"] = _spice.read(inp.cdl)
        lib.files["cdl"] = list(inp.cdl)
    for v in ("gds", "lef", "liberty", "cdl"):
        if v not in lib.views:
            notes.append(f"view {v} not given: checks needing it do not apply")
    if not lib.views:
        raise InputError(None, "no library view given (--gds, --lef, --liberty, --cdl or a manifest)")
    # the cell set: the given list, else the cells of the first layout-ish view
    if inp.cells:
        names = list(inp.cells)
    else:
        first = next(v for v in ("lef", "liberty", "gds", "cdl") if v in lib.views)
        names = sorted(lib.views[first])
    for v, cells in lib.views.items():
        for n in names:
            if n not in cells:
                f = lib.files[v][0] if len(lib.files[v]) == 1 else ", ".join(map(str, lib.files[v]))
                if inp.missing != "report":
                    raise InputError(f, f"cell {n} missing from the {v} view")
                lib.missing.setdefault(n, []).append(v)
        lib.views[v] = {n: cells[n] for n in names if n in cells}
    for n, vs in lib.missing.items():
        if len(vs) == len(lib.views):
            raise InputError(None, f"cell {n} is in none of the given views")
    declared, lib.pairs_source = _pairs(inp.pairs)
    lib.pairs = {n: p for n, (p, _) in declared.items() if n in names}
    lib.ties = {n: t for n, (_, t) in declared.items() if n in names and t}
    for n in names:
        lib.pairs.setdefault(n, [])
    if "liberty" in lib.views:   # Liberty's complementary_pin declares pairs too
        for n, c in lib.views["liberty"].items():
            for a, b in c.complements.items():
                if (a, b) not in lib.pairs[n] and (b, a) not in lib.pairs[n]:
                    lib.pairs[n].append((a, b))
    return lib, rules, notes
