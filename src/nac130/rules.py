"""Kit design rules, read from PDKMaster's SKY130 technology (c4m-pdk-sky130).

The generator never types a rule number: each value here is looked up on the
kit's primitives, so a kit update moves the layout with it.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache


@dataclass(frozen=True)
class Rules:
    """Subset of SKY130 rules the cell generator draws with (um)."""

    diff_width: float
    diff_space: float
    implant_enc_diff: float      # nsdm/psdm over diff
    nwell_enc_pdiff: float
    ndiff_nwell_space: float
    poly_width: float
    poly_space: float
    licon: float                 # licon edge
    licon_space: float
    licon_diff_enc: tuple[float, float]   # (narrow, wide) diff enclosure of licon
    licon_poly_enc: tuple[float, float]
    li_width: float
    li_space: float
    li_licon_enc: tuple[float, float]
    mcon: float
    mcon_space: float
    m1_mcon_enc: tuple[float, float]
    m1_width: float
    m1_space: float
    m1_area: float
    via: float
    via_space: float
    m1_via_enc: tuple[float, float]
    m2_via_enc: tuple[float, float]
    m2_width: float
    m2_space: float
    grid: float
    contact_gate_space: float    # licon on diff to gate
    poly_endcap: float           # poly past diff
    poly_diff_space: float
    polycon_diff_space: float    # licon on poly to diff
    polycon_psdm_space: float    # licon on poly to psdm
    npc_enc_polycon: float
    npc_width: float
    min_w: float                 # device width floor of the kit's MOS models


def _enc(e) -> tuple[float, float]:
    """PDKMaster Enclosure -> (min, max) pair of the two directions."""
    spec = e.spec if hasattr(e, "spec") else e
    if isinstance(spec, (tuple, list)):
        return (float(min(spec)), float(max(spec)))
    return (float(spec), float(spec))


@lru_cache(maxsize=1)
def sky130() -> Rules:
    from c4m.pdk.sky130 import tech  # slow import (~4 s): only when drawing

    p = tech.primitives
    difftap, poly, li, m1, m2 = p["difftap"], p["poly"], p["li"], p["m1"], p["m2"]
    licon, mcon, via = p["licon"], p["mcon"], p["via"]
    gate = p["mosgate"]
    pdiff_i = [i for i, imp in enumerate(difftap.implant) if imp.name == "psdm"][0]
    # licon bottom enclosures are listed per bottom layer: (difftap, poly)
    bot = dict(zip((b.name for b in licon.bottom), licon.min_bottom_enclosure))
    mbot = dict(zip((b.name for b in via.bottom), via.min_bottom_enclosure))
    return Rules(
        diff_width=difftap.min_width, diff_space=difftap.min_space,
        implant_enc_diff=_enc(difftap.min_implant_enclosure[pdiff_i])[0],
        nwell_enc_pdiff=_enc(difftap.min_well_enclosure[0])[0],
        ndiff_nwell_space=_enc(difftap.min_substrate_enclosure)[0],
        poly_width=poly.min_width, poly_space=poly.min_space,
        licon=licon.width, licon_space=licon.min_space,
        licon_diff_enc=_enc(bot["difftap"]), licon_poly_enc=_enc(bot["poly"]),
        li_width=li.min_width, li_space=li.min_space,
        li_licon_enc=_enc(licon.min_top_enclosure[0]),
        mcon=mcon.width, mcon_space=mcon.min_space,
        m1_mcon_enc=_enc(mcon.min_top_enclosure[0]),
        m1_width=m1.min_width, m1_space=m1.min_space, m1_area=m1.min_area,
        via=via.width, via_space=via.min_space,
        m1_via_enc=_enc(mbot["m1"]), m2_via_enc=_enc(via.min_top_enclosure[0]),
        m2_width=m2.min_width, m2_space=m2.min_space,
        grid=tech.grid,
        contact_gate_space=gate.min_contactgate_space,
        poly_endcap=gate.min_polyactive_extension,
        poly_diff_space=_spacing(p, "Spacing(difftap,poly,"),
        polycon_diff_space=_spacing(p, "Spacing(licon,difftap,"),
        polycon_psdm_space=_spacing(p, "Spacing(inside(licon,poly),psdm,"),
        # PDKMaster's sky130 has no npc layer (it derives it); licon.9 of the kit.
        npc_enc_polycon=NPC_ENC_POLYCON, npc_width=NPC_WIDTH,
        min_w=gate.min_w,
    )


# Kit rules PDKMaster does not model (sky130 periodic table: licon.9, npc.1).
NPC_ENC_POLYCON = 0.10
NPC_WIDTH = 0.27


def _spacing(prims, prefix: str) -> float:
    """Value of a PDKMaster Spacing rule found by its name prefix."""
    for prim in prims:
        if prim.name.startswith(prefix):
            return float(prim.min_space)
    raise LookupError(f"PDKMaster sky130 has no rule {prefix}...)")
