"""Kit and library rules, each with its value (um), name and the file it came from.

Sources, read at run time, never typed in here:
- tech LEF: manufacturing grid, routing pitch/offset/width/spacing, cut sizes and enclosures;
- the kit's KLayout deck (sky130A_mr.drc): width/space of FEOL layers (``X.width(v).output("id")``);
- the kit's Magic tech file: nwell overlap of p-diffusion (``surround ... allnwell N``, DRC
  section) and implant enclosure of diffusion (``bloat-or ... * N`` of the gdsii cifoutput);
- the library template: site, rails, bias tracks, wells, tap cell, MCML tolerances,
  naclint's own limits ([naclint] min_pin_access); `naclint.config.SCHEMA` lists them.
A rule that cannot be found raises InputError naming the file; the only defaults are
the kit's ([site] width/height from the tech LEF SITE of the same name).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError
from .readers import layers as _layers
from .readers.techlef import Tech


@dataclass(frozen=True)
class Rule:
    name: str
    value: float       # um (or a plain ratio)
    source: str        # file the value came from
    line: int | None = None


# Which deck rule ids give width/space of which kit layer (names, not values).
DECK_WIDTH_SPACE = {
    "nwell": ("nwell.1", "nwell.2a"),
    "nsdm": ("nsdm.2", "nsdm.1"),
    "psdm": ("psdm.2", "psdm.1"),
    "diff": ("difftap.1_a", "difftap.3"),
    "poly": ("poly.1a", "poly.2"),
    "li1": ("li.1", "li.3"),
}


def default_deck() -> Path:
    return _layers.pdk_file("libs.tech", "klayout", "drc", "sky130A_mr.drc")


def default_magic() -> Path:
    return _layers.pdk_file("libs.tech", "magic", "sky130A.tech")


def parse_deck(path: Path) -> dict[str, Rule]:
    """Every ``<layer>.width|space(v, ...)...output("id", ...)`` rule of a KLayout deck."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise InputError(path, f"cannot read KLayout deck ({e.strerror})") from None
    pat = re.compile(r"\.(width|space)\(\s*([0-9.]+)\s*,[^)]*\)\s*\.output\(\s*\"([^\"]+)\"")
    out: dict[str, Rule] = {}
    for n, ln in enumerate(lines, 1):
        if ln.lstrip().startswith("#"):
            continue
        for m in pat.finditer(ln):
            out.setdefault(m.group(3), Rule(m.group(3), float(m.group(2)), str(path), n))
    return out


def parse_magic(path: Path) -> dict[str, Rule]:
    """nwell surround of p-diffusion (diff/tap.8) and implant enclosure of diffusion.

    DRC distances are in lambda / drc scalefactor; the gdsii cifoutput's in nm
    ("scalefactor S nanometers": lambda = S nm).
    """
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise InputError(path, f"cannot read Magic tech file ({e.strerror})") from None
    out: dict[str, Rule] = {}
    lam_nm = None
    section = style = None
    drc_sf = None
    templayer = None
    for n, ln in enumerate(lines, 1):
        s = ln.strip()
        w = s.split()
        if not w or s.startswith("#"):
            continue
        if len(w) == 1 and w[0] in ("cifoutput", "drc", "cifinput", "extract"):
            section = w[0]
            continue
        if w[0] == "style":
            style = w[1] if len(w) > 1 else None
            continue
        if w[0] == "scalefactor":
            if section == "cifoutput" and style == "gdsii" and "nanometers" in w:
                lam_nm = float(w[1])
            elif section == "drc":
                drc_sf = float(w[1])
            continue
        if section == "cifoutput" and style == "gdsii":
            if w[0] in ("templayer", "layer"):
                templayer = w[1]
            elif w[0] == "bloat-or" and lam_nm and templayer in ("basePSDM", "baseNSDM") and len(w) >= 4:
                key = "implant_enc_diff"
                if "nontap" in w[1] and key not in out:
                    out[key] = Rule(f"{key} ({templayer} bloat-or {w[1]})", float(w[3]) / 1000.0, str(path), n)
        if section == "drc" and w[0] == "surround" and len(w) >= 4 and w[2] == "allnwell" and "*pdiff" in w[1]:
            if drc_sf and lam_nm:
                m = re.search(r"\(([^)]+)\)", " ".join(lines[n - 1:n + 1]))
                out.setdefault("nwell_enc_pdiff",
                               Rule(m.group(1) if m else "nwell_enc_pdiff",
                                    float(w[3]) * lam_nm / drc_sf / 1000.0, str(path), n))
    return out


@dataclass
class Rules:
    """Everything a check may ask for. Missing rules raise InputError naming the file."""

    tech: Tech
    template: object                         # nac130.template.Template
    deck: dict[str, Rule]
    deck_path: Path
    magic: dict[str, Rule]
    magic_path: Path
    extra: dict[str, Rule] = field(default_factory=dict)   # "table.key": --rule / manifest [rules]
    kit_defaults: dict[str, Rule] = field(default_factory=dict)   # "table.key": the kit's, absent from the template

    # ---- tech LEF
    @property
    def grid(self) -> Rule:
        if self.tech.grid is None:
            raise InputError(self.tech.path, "no MANUFACTURINGGRID")
        return Rule("MANUFACTURINGGRID", self.tech.grid, str(self.tech.path), self.tech.grid_line)

    def lef(self, layer: str, attr: str) -> Rule:
        """Tech LEF attribute of `layer`: pitch/offset (x, y), width, spacing, enclosure_above."""
        L = self.tech.layer(layer)
        v = getattr(L, attr)
        if v is None:
            raise InputError(self.tech.path, f"LAYER {layer} has no {attr.upper()}", L.line)
        return Rule(f"{layer} {attr.upper()}", v, str(self.tech.path), L.line)

    # ---- deck / magic
    def width_space(self, layer: str) -> tuple[Rule, Rule]:
        """(min width, min spacing) of `layer`: tech LEF for routing layers, the deck otherwise."""
        if layer in self.tech.layers and self.tech.layers[layer].type == "ROUTING" and layer != "li1":
            return self.lef(layer, "width"), self.lef(layer, "spacing")
        if layer not in DECK_WIDTH_SPACE:
            raise InputError(self.deck_path, f"no width/space rule known for layer {layer}")
        return tuple(self.deck_rule(r) for r in DECK_WIDTH_SPACE[layer])  # type: ignore[return-value]

    def deck_rule(self, rid: str) -> Rule:
        try:
            return self.deck[rid]
        except KeyError:
            raise InputError(self.deck_path, f"rule {rid} not found in the KLayout deck") from None

    def magic_rule(self, key: str) -> Rule:
        try:
            return self.magic[key]
        except KeyError:
            raise InputError(self.magic_path, f"rule {key} not found in the Magic tech file") from None

    # ---- template
    def tpl(self, table: str, key: str) -> Rule:
        """A number of the library template (um unless the template says otherwise).
        A number stated on the command line or in the manifest ("table.key") overrides
        the template; a kit default (`naclint.config.site_defaults`) names its kit file."""
        t = self.template
        raw = getattr(t, "raw", {})
        for stated in (self.extra, self.kit_defaults):
            if f"{table}.{key}" in stated:
                return stated[f"{table}.{key}"]
        if table in raw and key in raw[table]:
            try:
                return Rule(f"[{table}] {key}", float(raw[table][key]), str(t.path))
            except (TypeError, ValueError):
                raise InputError(t.path, f"[{table}] {key} = {raw[table][key]!r} is not a number") from None
        raise InputError(t.path, f"[{table}] has no '{key}'")

    def tpl_str(self, table: str, key: str) -> str:
        raw = getattr(self.template, "raw", {})
        try:
            return str(raw[table][key])
        except KeyError:
            raise InputError(self.template.path, f"[{table}] has no '{key}'") from None


def load(tech: Tech, template, deck: Path | None = None, magic: Path | None = None,
         extra: dict[str, Rule] | None = None, kit_defaults: dict[str, Rule] | None = None) -> Rules:
    deck = Path(deck) if deck else default_deck()
    magic = Path(magic) if magic else default_magic()
    return Rules(tech, template, parse_deck(deck), deck, parse_magic(magic), magic, extra or {},
                 kit_defaults or {})
