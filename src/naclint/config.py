"""The template tables naclint reads (`SCHEMA`), and the up-front check of a run.

`validate` reports every missing or mistyped template table and key the selected
checks will read, every unknown `--rule`/manifest `[rules]` key, and every kit
rule the checks will ask for (tech LEF, KLayout deck, Magic tech file), all in
one InputError, before any cell geometry is read.  `check_height` refuses a
template whose row height is not the library's.  `python -m naclint.config`
prints the schema as the user guide's table.
"""
from __future__ import annotations

import re
import tomllib
from collections import Counter
from pathlib import Path
from typing import Iterable, NamedTuple

from .errors import InputError
from .model import dbu, um
from .rules import DECK_WIDTH_SPACE, Rule, Rules

TEMPLATE = "template"        # pseudo-check: loading the template at all (every run)
FRAME_CHECKS = ("abutment", "wells", "bias")   # the checks that place cells in the template's rows
NET_Y = "<net>_y"            # a key pattern: one key per net, named after it

# when an entry must be present
REQUIRED = "required"
OPTIONAL = "optional"
KIT = "required; the kit supplies it when absent (tech LEF SITE of [site] name)"
IN_TABLE = "required when its table is present"
WITH_BIAS = "required when [bias] is present"
WITH_PAIRS = "required when [bias] is present or a cell declares a true/complement pair"


class Entry(NamedTuple):
    table: str
    key: str                  # "" for the table itself; NET_Y for one or more <net>_y keys
    need: str                 # REQUIRED, OPTIONAL, KIT, IN_TABLE, WITH_BIAS or WITH_PAIRS
    meaning: str
    kind: str = "number"      # number (um unless said), integer, string, cells (a name or a list)
    checks: tuple[str, ...] = (TEMPLATE,)   # who reads it; TEMPLATE: every run


_EDGE = ("abutment", "wells")          # the edge profile: rails, bias tracks, wells
_PINS = ("offgrid", "pin_access")      # rail and bias pins are not signal pins

SCHEMA: tuple[Entry, ...] = (
    Entry("library", "", REQUIRED, "the library the template describes"),
    Entry("library", "name", REQUIRED, "library name", "string"),
    Entry("site", "", REQUIRED, "the placement site"),
    Entry("site", "name", REQUIRED, "SITE name the cells use (tech LEF)", "string"),
    Entry("site", "width", KIT, "site width: cells are whole sites wide", checks=("abutment",)),
    Entry("site", "height", KIT, "row height: cells are 1..max_rows rows high"),
    Entry("site", "max_rows", OPTIONAL, "rows of the tallest cell, odd rows flipped (default 1)",
          "integer", ("abutment", "wells")),
    Entry("tracks", "", REQUIRED, "horizontal routing tracks of a row"),
    Entry("tracks", "pitch", REQUIRED, "track pitch; the loader checks height = count x pitch"),
    Entry("tracks", "count", REQUIRED, "tracks per row", "integer"),
    Entry("rails", "", REQUIRED, "supply rails centred on their y, crossing both x-edges"),
    Entry("rails", "met1_width", REQUIRED, "met1 rail width", checks=(TEMPLATE,) + _EDGE),
    Entry("rails", "li1_width", REQUIRED, "li1 rail width, under the met1 rails", checks=_EDGE),
    Entry("rails", NET_Y, REQUIRED, "centre y of the rail of net <NET>, one key per rail (e.g. vgnd_y)",
          checks=_EDGE + _PINS + ("bias",)),
    Entry("rails", "vgnd_y", WITH_BIAS, "the loader keeps bias tracks clear of the VGND rail"),
    Entry("rails", "vpwr_y", WITH_BIAS, "the loader keeps bias tracks clear of the VPWR rail"),
    Entry("wells", "", REQUIRED, "well and implant edges where they cross the cells' x-edges", checks=_EDGE),
    Entry("wells", "nwell_y0", REQUIRED, "nwell bottom edge", checks=_EDGE),
    Entry("wells", "nwell_y1", OPTIONAL, "nwell top edge (default: the cell's top edge)", checks=_EDGE),
    Entry("wells", "nsdm_y0", REQUIRED, "nsdm bottom edge", checks=_EDGE),
    Entry("wells", "nsdm_y1", REQUIRED, "nsdm top edge", checks=_EDGE),
    Entry("wells", "psdm_y0", REQUIRED, "psdm bottom edge", checks=_EDGE),
    Entry("wells", "psdm_y1", REQUIRED, "psdm top edge", checks=_EDGE),
    Entry("taps", "", OPTIONAL, "the library's tap cells", checks=_EDGE),
    Entry("taps", "cell", OPTIONAL, "the tap cell", "string", _EDGE),
    Entry("taps", "cells", OPTIONAL, "the tap cells (instead of cell)", "cells", _EDGE),
    Entry("taps", "implant_split_y", OPTIONAL, "a tap cell's implant split: psdm below, nsdm above",
          checks=_EDGE),
    Entry("bias", "", OPTIONAL, "bias tracks through every cell, joined by abutment (MCML); "
          "without it the bias check does not apply", checks=(TEMPLATE,) + _EDGE + _PINS + ("bias",)),
    Entry("bias", "layer", IN_TABLE, "routing layer of the bias tracks", "string", _EDGE + ("bias",)),
    Entry("bias", "width", IN_TABLE, "bias track width", checks=(TEMPLATE,) + _EDGE + _PINS + ("bias",)),
    Entry("bias", NET_Y, IN_TABLE, "centre y of the track of bias net <NET>, one key per net (e.g. rfn_y)",
          checks=(TEMPLATE,) + _EDGE + _PINS + ("bias",)),
    Entry("mcml", "", WITH_PAIRS, "MCML limits", checks=("differential",)),
    Entry("mcml", "skew_tolerance", WITH_PAIRS, "an output pair's wiring area and extracted C may differ "
          "by this fraction of their mean (ratio)", checks=("differential",)),
    Entry("naclint", "", REQUIRED, "naclint's own limits for this library", checks=("pin_access",)),
    Entry("naclint", "min_pin_access", REQUIRED, "fewest usable on-grid access points a signal pin "
          "may have", "integer", ("pin_access",)),
)


def guide() -> str:
    """The schema as a Markdown table (for the user guide)."""
    rows = ["| table | key | when | meaning | read by |", "|---|---|---|---|---|"]
    for e in SCHEMA:
        who = ", ".join("every run" if c == TEMPLATE else c for c in e.checks)
        key = f"`{e.key}` ({e.kind})" if e.key else "(table)"
        rows.append(f"| [{e.table}] | {key} | {e.need} | {e.meaning} | {who} |")
    return "\n".join(rows)


# ---- the template file

def read_template(path: Path) -> dict:
    """The template's tables; one-line InputError (file:line) when unreadable or malformed."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise InputError(path, f"cannot read template ({e.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"(.*) \(at line (\d+), column \d+\)", str(e))
        if m:
            raise InputError(path, f"malformed template: {m.group(1)}", int(m.group(2))) from None
        raise InputError(path, f"malformed template: {e}") from None


def site_defaults(raw: dict, tech) -> tuple[dict[str, Rule], list[str]]:
    """[site] width/height the template leaves out, from the tech LEF's SITE of the
    same name (written into `raw` so every reader sees them): ({"site.key": rule}, notes)."""
    site = raw.get("site")
    if not isinstance(site, dict) or site.get("name") not in tech.sites:
        return {}, []
    name = site["name"]
    out, notes = {}, []
    for key, value in zip(("width", "height"), tech.sites[name]):
        if key not in site:
            site[key] = value
            out[f"site.{key}"] = Rule(f"SITE {name} SIZE ({key})", value, str(tech.path))
            notes.append(f"[site] {key} not in the template: {value} um from SITE {name} of "
                         f"{tech.path} (a default the kit supplies)")
    return out, notes


# ---- validation

def _applies(e: Entry, selected: set[str]) -> bool:
    return bool(set(e.checks) & (selected | {TEMPLATE}))


def _needed(e: Entry, raw: dict, paired) -> bool:
    """Whether a missing entry is a gap; `paired()` answers whether a cell declares a pair."""
    if e.need in (REQUIRED, KIT):      # KIT: already filled in by `site_defaults` when it could be
        return True
    if e.need == IN_TABLE:
        return e.table in raw
    if e.need == WITH_BIAS:
        return "bias" in raw
    if e.need == WITH_PAIRS:
        return "bias" in raw or paired()
    return False


def _type_error(kind: str, v) -> str | None:
    ok = {"number": isinstance(v, (int, float)) and not isinstance(v, bool),
          "integer": isinstance(v, int) and not isinstance(v, bool) or isinstance(v, float) and v.is_integer(),
          "string": isinstance(v, str),
          "cells": isinstance(v, str) or isinstance(v, list) and all(isinstance(x, str) for x in v)}[kind]
    return None if ok else {"number": "a number", "integer": "a whole number", "string": "a string",
                            "cells": "a cell name or a list of them"}[kind]


def _net_keys(table: dict) -> list[str]:
    """The <net>_y keys of a table that has them ([rails], [bias])."""
    return [k for k in table if k.endswith("_y")]


def template_gaps(raw: dict, checks: Iterable[str], paired=lambda: False, given: Iterable[str] = ()) -> list[str]:
    """What the template lacks (or holds mistyped) for `checks`, one phrase each.
    `paired()`: whether some cell declares a true/complement pair (asked only when
    it decides a gap); `given`: "table.key" values stated elsewhere (--rule, manifest)."""
    selected, given = set(checks), set(given)
    out: list[str] = []
    for table in dict.fromkeys(e.table for e in SCHEMA):
        entries = [e for e in SCHEMA if e.table == table and e.key and _applies(e, selected)]
        tbl = raw.get(table)
        if tbl is not None and not isinstance(tbl, dict):
            out.append(f"{table} is not a table ([{table}])")
            continue
        have = tbl or {}
        absent = [e for e in entries if (not _net_keys(have) if e.key == NET_Y else e.key not in have)
                  and f"{table}.{e.key}" not in given
                  and not (e.key == NET_Y and any(g.startswith(f"{table}.") and g.endswith("_y") for g in given))]
        missing = [e for e in absent if _needed(e, raw, paired)]
        if any(e.key.endswith("_y") and e.key != NET_Y for e in missing):   # named nets say it already
            missing = [e for e in missing if e.key != NET_Y]
        if tbl is None:
            if missing:
                out.append(f"no [{table}] table (needs {', '.join(e.key for e in missing)})")
            continue
        if missing:
            kit = " (and the tech LEF has no SITE of its name)" if any(e.need == KIT for e in missing) else ""
            out.append(f"[{table}] has no " + ", ".join(f"'{e.key}'" for e in missing) + kit)
        for e in entries:
            keys = _net_keys(tbl) if e.key == NET_Y else [e.key] if e.key in tbl else []
            for k in keys:
                bad = _type_error(e.kind, tbl[k])
                if bad:
                    out.append(f"[{table}] {k} = {tbl[k]!r} is not {bad}")
    if "cell" in raw.get("taps", {}) and "cells" in raw.get("taps", {}):
        out.append("[taps] has both 'cell' and 'cells' (give one)")
    return out


def unknown_rules(extra: dict[str, Rule]) -> list[str]:
    """--rule / manifest [rules] keys that name no template key ("table.key")."""
    known = {f"{e.table}.{e.key}" for e in SCHEMA if e.key and e.key != NET_Y}
    nets = {e.table for e in SCHEMA if e.key == NET_Y}
    return [k for k in extra if k not in known and not (k.split(".")[0] in nets and k.endswith("_y"))]


def _probes(rules: Rules, selected: set[str]):
    """The kit rules the selected checks will ask for, as calls to the same accessors."""
    if "offgrid" in selected:
        yield lambda: rules.grid
    if "pin_access" in selected:     # the layer pairs checks.pin_access reaches pins through
        from .checks.pin_access import access_stack
        for lo in rules.tech.routing():
            stack = access_stack(rules.tech, lo)
            if stack is None:
                continue
            up, cut = stack
            for layer, attr in ((cut, "width"), (cut, "spacing"), (cut, "enclosure_above"), (up, "spacing")):
                yield lambda layer=layer, attr=attr: rules.lef(layer, attr)
    if "abutment" in selected:       # as Rules.width_space picks a layer's source
        from .checks.abutment import SEAM_LAYERS
        for layer in SEAM_LAYERS:
            t = rules.tech.layers.get(layer)
            if t is not None and t.type == "ROUTING" and layer != "li1":
                for attr in ("width", "spacing"):
                    yield lambda layer=layer, attr=attr: rules.lef(layer, attr)
            elif layer not in DECK_WIDTH_SPACE:
                yield lambda layer=layer: rules.width_space(layer)
            else:
                for rid in DECK_WIDTH_SPACE[layer]:
                    yield lambda rid=rid: rules.deck_rule(rid)
    if "bias" in selected and isinstance(rules.template.raw.get("bias", {}).get("layer"), str):
        yield lambda: rules.lef(rules.template.raw["bias"]["layer"], "spacing")
    if "wells" in selected:
        for key in ("nwell_enc_pdiff", "implant_enc_diff"):
            yield lambda key=key: rules.magic_rule(key)


def kit_gaps(rules: Rules, checks: Iterable[str]) -> list[InputError]:
    """Every kit rule the selected checks will ask for and cannot get."""
    out: list[InputError] = []
    for probe in _probes(rules, set(checks)):
        try:
            probe()
        except InputError as e:
            if str(e) not in map(str, out):
                out.append(e)
    return out


def validate(rules: Rules, checks: Iterable[str], paired) -> None:
    """One InputError listing every gap of the template, the stated rules and the kit
    rules for `checks`.  `paired()`: whether some cell declares a true/complement pair,
    asked only when that decides a gap; when it cannot tell (it may have to read the
    GDS's cell list), the other gaps are reported first, else its own error."""
    checks = list(checks)
    tpl = rules.template
    given = set(rules.extra) | set(rules.kit_defaults)
    groups: dict[str, list[str]] = {}
    try:
        gaps = template_gaps(tpl.raw, checks, paired, given)
    except InputError as err:
        gaps = template_gaps(tpl.raw, checks, lambda: False, given)
        if not gaps and not unknown_rules(rules.extra) and not kit_gaps(rules, checks):
            raise err from None
    if gaps:
        gaps[-1] += " (every key: python -m naclint.config)"
        groups[f"{tpl.path}: template incomplete"] = gaps
    for k in unknown_rules(rules.extra):
        groups.setdefault(f"{rules.extra[k].source}: unknown rule(s), not template keys", []).append(k)
    absent: dict[tuple[str, str], list[str]] = {}    # "rule X not found in the Y", gathered per file
    for e in kit_gaps(rules, checks):
        where = f"{e.path}: kit rules missing" if e.path else "kit rules missing"
        m = re.fullmatch(r"rule (\S+) (not found in .*)", e.message)
        if m:
            absent.setdefault((where, m.group(2)), []).append(m.group(1))
        else:
            groups.setdefault(where, []).append(e.message + (f" (line {e.line})" if e.line else ""))
    for (where, tail), ids in absent.items():
        groups.setdefault(where, []).append(f"rule{'s' if len(ids) > 1 else ''} {', '.join(ids)} {tail}")
    if groups:
        raise InputError(None, "; ".join(f"{head}: {'; '.join(items)}" for head, items in groups.items()))


# ---- the template's row height against the library's cells

def _shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def check_height(heights: dict[str, float], source: Path, rules: Rules, defaulted: bool) -> None:
    """InputError when the library's most common cell height (um) is not 1..max_rows
    template rows; single odd cells are left to the abutment check."""
    if not heights:
        return
    site = rules.template.raw.get("site", {})
    H = dbu(float(site["height"]))
    rows = int(site.get("max_rows", 1))
    counts = Counter(dbu(h) for h in heights.values())
    h, n = min(counts.items(), key=lambda kv: (-kv[1], kv[0]))
    if H > 0 and h % H == 0 and 1 <= h // H <= rows:
        return
    span = f" (1 to {rows} rows)" if rows > 1 else ""
    whose = f"{_shown(rules.template.path)}" + (", naclint's default: no template given" if defaulted else "")
    raise InputError(source, f"cell height {um(h):.3f} um ({n} of {len(heights)} cells) does not match "
                             f"the template's row height {um(H):.3f} um{span} ({whose}): give the "
                             "library's own template (--template; `naclint template-draft` writes a "
                             "starting one)")


if __name__ == "__main__":
    print(guide())
