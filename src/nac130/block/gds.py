"""Merge the routed DEF with the library GDS into one GDS (KLayout LEF/DEF reader).

Cells are referenced by their FOREIGN names, i.e. the library's own GDS
cells; routing, power, bias straps and pins come from the DEF, mapped to the
SKY130 GDS layers below.  Block pins are drawn on their metal's drawing and
pin purposes with the pin name as text on the pin purpose, as in the cells,
so Magic extraction makes them ports.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

# DEF layer -> (GDS layer, datatype) for drawing and for labels.  Vias cut layers
# carry only drawing.  Numbers are SKY130's (drawing 20, label 5, cuts 44).
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}
DRAWING, PIN, CUT = 20, 16, 44   # pin purpose: shapes and names, as the cells (ports for Magic)
PR_BOUNDARY = (235, 4)
# DEF orientation -> KLayout fixpoint transformation code
ORIENT = {"N": kdb.Trans.R0, "S": kdb.Trans.R180, "W": kdb.Trans.R90, "E": kdb.Trans.R270,
          "FN": kdb.Trans.M90, "FS": kdb.Trans.M0, "FW": kdb.Trans.M45, "FE": kdb.Trans.M135}


def components(def_file: Path) -> list[tuple[str, float, float, str]]:
    """(macro, x um, y um, orientation) of every placed component of a DEF."""
    text = Path(def_file).read_text()
    units = float(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text).group(1))
    sect = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not sect:
        raise ValueError(f"{def_file}: no COMPONENTS section")
    out = []
    for body in sect.group(1).split(";"):
        m = re.search(r"-\s+\S+\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)",
                      body, re.S)
        if m:
            out.append((m.group(1), int(m.group(2)) / units, int(m.group(3)) / units, m.group(4)))
        elif body.strip():
            raise ValueError(f"{def_file}: unplaced component: {body.strip()[:60]}")
    return out


def _map_file(path: Path) -> Path:
    lines = []
    for name, n in METALS.items():
        lines.append(f"{name} NET,SPNET,VIA,FILL {n} {DRAWING}")
        lines.append(f"{name} PIN {n} {PIN}")
        lines.append(f"NAME {name}/PIN {n} {PIN}")
    for name, n in CUTS.items():
        lines.append(f"{name} VIA,NET,SPNET {n} {CUT}")
    path.write_text("\n".join(lines) + "\n")
    return path


def merge(def_file: Path, lefs: list[Path], lib_gds: Path, top: str, out: Path) -> Path:
    """Write `out`: top cell `top` from the DEF over the library GDS cells."""
    lib = kdb.Layout()
    lib.read(str(lib_gds))
    # LEF macro cells are named after the macro; a LEF/GDS name mismatch is an error
    cfg = kdb.LEFDEFReaderConfiguration()
    out.parent.mkdir(parents=True, exist_ok=True)
    cfg.map_file = str(_map_file(out.with_suffix(".map")))
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 1          # LEF abstracts (for the DEF placements) ...
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_lef_pins = False           # macro contents come from the GDS
    cfg.produce_lef_labels = False
    cfg.produce_via_geometry = True
    opt = kdb.LoadLayoutOptions()
    opt.lefdef_config = cfg
    layout = kdb.Layout()
    layout.read(str(def_file), opt)
    tops = [c for c in layout.top_cells()]
    if len(tops) != 1 or tops[0].name != top:
        raise ValueError(f"{def_file}: expected one top cell {top}, got "
                         f"{[c.name for c in tops]}")
    # ... whose instances are replaced by the library's GDS cells, placed
    # from the DEF COMPONENTS by DEF's rule (the oriented cell outline's
    # lower-left corner at the given point; the reader got flipped cells wrong)
    t = layout.top_cells()[0]
    names = {c.name for c in lib.each_cell()}
    for inst in list(t.each_inst()):
        if inst.cell.name in names:
            inst.delete()
    for c in [c for c in layout.each_cell() if c.name in names]:
        c.delete()
    layout.read(str(lib_gds))
    for macro, x, y, orient in components(def_file):
        cell = layout.cell(macro)
        if cell is None:
            raise ValueError(f"{def_file}: cell {macro} not in {lib_gds}")
        box = cell.bbox_per_layer(layout.layer(*PR_BOUNDARY))
        if box.empty():
            raise ValueError(f"{lib_gds}: cell {macro} has no prBoundary")
        rot = kdb.Trans(ORIENT[orient])
        placed = box.transformed(rot)
        disp = kdb.Vector(round(x / layout.dbu) - placed.left, round(y / layout.dbu) - placed.bottom)
        t.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(disp) * rot))
    for n in METALS.values():               # pin shapes are metal too
        pins = t.shapes(layout.layer(n, PIN))
        draw = t.shapes(layout.layer(n, DRAWING))
        for sh in pins.each():
            if not sh.is_text():
                draw.insert(sh)
    # DEF vias arrive as small cells; flattened into the top, their pads merge
    # with the wires they join (Magic checks a lone via cell's li1 pad area)
    t = tops[0]
    for inst in list(t.each_inst()):
        if inst.cell.name.startswith("VIA_"):
            inst.flatten()
    for c in [c for c in layout.each_cell() if c.name.startswith("VIA_")]:
        c.delete()
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
