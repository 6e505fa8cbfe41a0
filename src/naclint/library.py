"""Assemble a `Library` and its `Rules` from input paths (or a manifest).

A view that was not given is simply absent (reported once as a note); a view
whose file is missing or malformed, or a cell missing from a given view, is an
InputError naming the file.  The configuration (template, stated rules, kit
rules) is checked before any cell geometry is read (`naclint.config`).
"""
from __future__ import annotations

import importlib
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import config, rules as _rules
from .errors import InputError
from .model import Library
from .readers import gds as _gds, layers as _layers, lef as _lef, lefparse, liberty as _lib, spice as _spice
from .readers import techlef as _tlef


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
    rules = raw.get("rules", {})
    bad = [k for k, v in rules.items() if isinstance(v, bool) or not isinstance(v, (int, float))] \
        if isinstance(rules, dict) else ["(not a table)"]
    if bad:
        raise InputError(path, f"[rules] {', '.join(bad)}: expected \"table.key\" = number")
    return Inputs(gds=p(raw.get("gds")), lef=p(raw.get("lef")), techlef=p(raw.get("techlef")),
                  cdl=[base / _expand(path, c) for c in cdl], liberty=p(raw.get("liberty")),
                  template=p(raw.get("template")), deck=p(raw.get("deck")), magic=p(raw.get("magic")),
                  lyp=p(raw.get("lyp")), pairs=raw.get("pairs", "nac130.cells:ALL") or None,
                  cells=raw.get("cells"), rules={k: float(v) for k, v in rules.items()},
                  rules_source=str(path), missing=missing)


def default_techlef() -> Path:
    return _layers.pdk_file("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


def _template(path: Path, raw: dict):
    """The template object the checks read (nac130.template.Template)."""
    from nac130 import template as _t
    return _t.Template(path=path, raw=raw)


def _consistent(tpl) -> None:
    """nac130.template's own consistency check (height = count x pitch, bias tracks
    clear of the rails), after `config.validate` made sure its keys are there."""
    from nac130 import template as _t
    try:
        tpl.check()
    except _t.TemplateError as e:
        raise InputError(None, str(e)) from None


def default_template() -> Path:
    from nac130 import template as _t
    return _t.TEMPLATE_FILE


def _gds_heights(path: Path, table) -> dict[str, float | None]:
    """Every cell of a GDS with its boundary height (um; None without one), reading
    only the boundary layers: prBoundary, else the kit's outline (as readers.gds)."""
    cells = _gds.read(path, table, layers=(_gds.BOUNDARY, _gds.OUTLINE))
    return {n: c.size[1] if c.size else None for n, c in cells.items()}


def _lef_heights(path: Path) -> dict[str, float | None]:
    """Every MACRO of a cell LEF with its SIZE height (um; None when unreadable, left
    for the LEF reader to report), without reading any geometry."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "LEF file not found")
    out: dict[str, float | None] = {}
    for m in lefparse.parse(path).children:
        if m.keyword == "MACRO":
            st = m.first("SIZE")
            try:
                out[m.name] = float(st.words[3]) if st and len(st.words) == 4 else None
            except ValueError:
                out[m.name] = None
    return out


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


def load(inp: Inputs, checks: list[str] | None = None) -> tuple[Library, _rules.Rules, list[str]]:
    """Read every given view; return (library, rules, notes).

    Before any cell geometry is read, the template, the stated rules and the kit
    rules are checked for `checks` (None: every check), every gap in one InputError;
    then the cells' height (LEF SIZE, else the GDS boundary layers) against the
    template's rows, when a check that places cells in rows will run.  With `checks`
    None that height check guards only naclint's default template: a caller naming
    its own template and no checks may mean to run the views check alone."""
    from .checks import ALL
    if not (inp.gds or inp.lef or inp.liberty or inp.cdl):
        raise InputError(None, "no library view given (--gds, --lef, --liberty, --cdl or a manifest)")
    selected = list(checks) if checks is not None else list(ALL)
    rules, notes = _configuration(inp)
    lib = Library()
    table = _layers.load(inp.lyp) if inp.lyp else _layers.load()
    # text views and LEF SIZEs first: they name the cells and their pairs; no geometry read yet
    if inp.liberty:
        lib.views["liberty"] = _lib.read(inp.liberty)
        lib.files["liberty"] = [Path(inp.liberty)]
    if inp.cdl:
        lib.views["cdl"] = _spice.read(inp.cdl)
        lib.files["cdl"] = list(inp.cdl)
    frames = {"lef": _lef_heights(inp.lef)} if inp.lef else {}   # view -> {cell: height um}
    names = _names(inp, lib, frames)

    def paired() -> bool:   # asked only when the answer decides a template key
        nonlocal names
        if names is None:   # only the GDS names the cells: read its cell list (boundary layers)
            frames["gds"] = _gds_heights(inp.gds, table)
            names = sorted(frames["gds"])
        _declare_pairs(lib, inp.pairs, names)
        return any(lib.pairs.values())
    config.validate(rules, selected, paired)
    paired()
    _consistent(rules.template)
    if set(selected) & set(config.FRAME_CHECKS) and (checks is not None or inp.template is None):
        if not frames and inp.gds:
            frames["gds"] = _gds_heights(inp.gds, table)
        if frames:
            view, src = ("lef", inp.lef) if "lef" in frames else ("gds", inp.gds)
            heights = {n: h for n, h in frames[view].items() if n in names and h}
            config.check_height(heights, src, rules, inp.template is None)
    # cell geometry
    if inp.gds:
        lib.views["gds"] = _gds.read(inp.gds, table, list(inp.cells) if inp.cells else None)
        lib.files["gds"] = [Path(inp.gds)]
    if inp.lef:
        lib.views["lef"] = _lef.read(inp.lef, set(rules.tech.layers))
        lib.files["lef"] = [Path(inp.lef)]
    for v in ("gds", "lef", "liberty", "cdl"):
        if v not in lib.views:
            notes.append(f"view {v} not given: checks needing it do not apply")
    _restrict(lib, names, inp.missing)
    return lib, rules, notes


def _configuration(inp: Inputs) -> tuple[_rules.Rules, list[str]]:
    """The tech LEF, the template (with the kit's site defaults), the stated rules and
    the KLayout deck and Magic rules; notes on defaults taken."""
    notes: list[str] = []
    tech = _tlef.read(inp.techlef or default_techlef())
    tpath = Path(inp.template) if inp.template else default_template()
    if inp.template is None:
        notes.append(f"no template given: using nac130's {tpath} (--template names the library's own)")
    raw = config.read_template(tpath)
    kit_defaults, site_notes = config.site_defaults(raw, tech)
    extra = {k: _rules.Rule(k, v, inp.rules_source) for k, v in inp.rules.items()}
    rules = _rules.load(tech, _template(tpath, raw), inp.deck, inp.magic, extra, kit_defaults)
    return rules, notes + site_notes


def _names(inp: Inputs, lib: Library, frames: dict) -> list[str] | None:
    """The cell set: the given list, else the cells of the first of LEF, Liberty, GDS,
    CDL given; None when only the GDS can tell (its cell list is read when needed)."""
    if inp.cells:
        return list(inp.cells)
    if "lef" in frames:
        return sorted(frames["lef"])
    if "liberty" in lib.views:
        return sorted(lib.views["liberty"])
    if inp.gds:
        return None
    return sorted(lib.views["cdl"])


def _declare_pairs(lib: Library, spec: str | None, names: list[str]) -> None:
    """The registry's pairs and ties of `names`, plus Liberty's complementary_pin."""
    declared, lib.pairs_source = _pairs(spec)
    lib.pairs = {n: list(p) for n, (p, _) in declared.items() if n in names}
    lib.ties = {n: t for n, (_, t) in declared.items() if n in names and t}
    for n in names:
        lib.pairs.setdefault(n, [])
    for n, c in lib.views.get("liberty", {}).items():
        for a, b in c.complements.items() if n in lib.pairs else ():
            if (a, b) not in lib.pairs[n] and (b, a) not in lib.pairs[n]:
                lib.pairs[n].append((a, b))


def _restrict(lib: Library, names: list[str], missing: str) -> None:
    """Every view cut to `names`; a cell missing from a view is an error (or listed)."""
    for v, cells in lib.views.items():
        for n in names:
            if n not in cells:
                f = lib.files[v][0] if len(lib.files[v]) == 1 else ", ".join(map(str, lib.files[v]))
                if missing != "report":
                    raise InputError(f, f"cell {n} missing from the {v} view")
                lib.missing.setdefault(n, []).append(v)
        lib.views[v] = {n: cells[n] for n in names if n in cells}
    for n, vs in lib.missing.items():
        if len(vs) == len(lib.views):
            raise InputError(None, f"cell {n} is in none of the given views")
