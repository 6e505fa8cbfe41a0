"""A synthetic big cell for naclint's scaling test and benchmark (klayout.db only).

    python -m naclint.bigcell --shapes 2000000 --out build/hd/big/2M

writes, in --out, `bigcell.gds` (one flat cell of about --shapes shapes), its
`bigcell.lef` and `bigcell.lib`, `bigcell.toml` (the naclint manifest, with the
row template tests/cases/bigcell/bigcell_template.toml) and `bigcell.json` (its
shape count and size).  The cell is a block
of rows (odd rows flipped) on the kit's unithd site, its geometry read from that
template: met1 and li1 rails with mcons on every site, nwell, nsdm and psdm
bands edge to edge, and in each site a transistor pair (n and p diffusion under
a poly gate, diffusion contacts on li1 tied to a rail or to the output, some gate
contacts); met1 runs with mcons join outputs, some with via and met2.  Signal
pins are labelled li1 strips on li1 x-tracks; the rails are the VPWR and VGND
pins.  A fixed seed makes the same cell for the same size.

The planted faults (`FAULTS`), one for each geometric check, are what naclint
must report on it, and nothing else: the nwell pulled 0.1 um inside the right
edge in one row (abutment), a notch in a psdm band (wells), one met2 shape off
the manufacturing grid (offgrid), a pin under another net's met1 (pin_access),
and one LEF pin shape reaching past its layout pin (views).
"""
from __future__ import annotations

import argparse
import json
import random
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from .model import DBU
from .readers import layers as _layers

REPO = Path(__file__).resolve().parents[2]
TEMPLATE = REPO / "tests" / "cases" / "bigcell" / "bigcell_template.toml"
CELL = "naclint_bigcell"
SEED = 130
SHAPES_PER_SITE = 7.15    # measured on the generated cell: sizes the block for --shapes
PINS = 64
MARGIN = 3                # empty sites at each x-edge: nothing but rails and wells near a seam
BLOCKED_PIN, LONG_PIN = 7, 3    # the pin under another net's met1; the pin whose LEF shape is too long

# (check, a piece of the message) of every planted fault: naclint reports these, and only these
FAULTS = (("abutment", "nwell crosses the right edge"),
          ("wells", "psdm missing inside the cell"),
          ("offgrid", "vertex(es) of a met2 shape off the 0.005 um grid"),
          ("pin_access", f"pin A{BLOCKED_PIN} has 0 on-grid access point(s)"),
          ("views", f"LEF pin A{LONG_PIN} shape not covered by layout geometry"))


def _u(v: float) -> int:
    return int(round(v / DBU))


class _Geometry:
    """The template's numbers (dbu) the block is drawn from."""

    def __init__(self, template: Path) -> None:
        t = tomllib.loads(Path(template).read_text())
        s, r, w = t["site"], t["rails"], t["wells"]
        self.site, self.row = _u(s["width"]), _u(s["height"])
        self.max_rows = int(s.get("max_rows", 1))
        self.m1, self.li = _u(r["met1_width"]), _u(r["li1_width"])
        self.nwell = (_u(w["nwell_y0"]), _u(w["nwell_y1"]))
        self.nsdm = (_u(w["nsdm_y0"]), _u(w["nsdm_y1"]))
        self.psdm = (_u(w["psdm_y0"]), _u(w["psdm_y1"]))


def _site_units(ly: kdb.Layout, L: dict, g: _Geometry) -> dict[tuple, kdb.Cell]:
    """One cell per kind of site: (column, gate contact) -> cell.  A site holds a
    gate over n and p diffusion, the diffusion contacts at its left edge and an li1
    column on them: tied to VGND ('gnd'), to VPWR ('vdd'), joining n and p ('out'),
    or two separate pads ('sep'); with a gate contact, a poly pad, licon and li1
    pad between the diffusions."""
    x = g.site
    out = {}
    for col in ("gnd", "vdd", "out", "sep"):
        for gc in (False, True):
            c = ly.create_cell(f"site_{col}_{int(gc)}")
            S = lambda layer, *b: c.shapes(L[layer]).insert(kdb.Box(*b))  # noqa: E731
            S("poly", 155, 350, 305, 2370)
            S("diff", 0, 450, x, 890)
            S("diff", 0, 1600, x, 2350)
            S("licon", -85, 585, 85, 755)
            S("licon", -85, 1890, 85, 2060)
            if col == "gnd":
                S("li1", -85, 0, 85, 840)
            elif col == "vdd":
                S("li1", -85, 1850, 85, g.row)
            elif col == "out":
                S("li1", -85, 500, 85, 2150)
            else:
                S("li1", -85, 500, 85, 840)
                S("li1", -85, 1850, 85, 2150)
            if gc:
                S("poly", 105, 1050, 355, 1300)
                S("licon", 145, 1090, 315, 1260)
                S("li1", 145, 1050, 315, 1300)
            out[(col, gc)] = c
    return out


def build(shapes: int, template: Path = TEMPLATE, seed: int = SEED, rows: int | None = None) -> tuple[kdb.Layout, dict]:
    """The block of about `shapes` shapes, `rows` high (default: about square);
    (layout, facts: size, rows, sites, pins)."""
    g = _Geometry(template)
    table = _layers.load()
    ly = kdb.Layout()
    ly.dbu = DBU
    L = {n: ly.layer(*table.gds(n)) for n in ("diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2",
                                               "nwell", "nsdm", "psdm")}
    P = {n: ly.layer(*table.gds(n, "pin")) for n in ("li1", "met1")}
    T = {n: ly.layer(*table.gds(n, "label")) for n in ("li1", "met1")}
    bnd = ly.layer(*table.gds("prBoundary", "boundary"))
    rng = random.Random(seed)
    # a square-ish block: rows x sites
    sites = max(int(shapes / SHAPES_PER_SITE), 400)
    rows = rows or max(4, min(g.max_rows, round((sites * g.site / g.row) ** 0.5)))
    cols = sites // rows + 2 * MARGIN
    W, H = cols * g.site, rows * g.row
    units = _site_units(ly, L, g)
    mcon = ly.create_cell("rail_mcon")
    mcon.shapes(L["mcon"]).insert(kdb.Box(-85, -85, 85, 85))
    top = ly.create_cell(CELL)
    T_ = lambda layer, *b: top.shapes(L[layer]).insert(kdb.Box(*b))  # noqa: E731

    # the faults' rows and sites, and where the pins go (away from the faults and the edges)
    r_nwell, r_notch, r_grid = rows // 2, rows // 3, (2 * rows) // 3
    s_notch = cols // 2                     # psdm notch: sites s_notch .. s_notch + 3 of row r_notch
    empty = {(r_notch, s) for s in range(s_notch - 3, s_notch + 7)} | \
            {(r_grid, s) for s in range(s_notch - 3, s_notch + 7)}
    inner = [(r, s) for r in range(rows) for s in range(MARGIN + 3, cols - MARGIN - 3)]
    pins: list[tuple[int, int]] = []
    while len(pins) < PINS:
        r, s = inner[rng.randrange(len(inner))]
        if all(abs(r - pr) > 1 or abs(s - ps) > 8 for pr, ps in pins) and \
                all(abs(r - er) > 1 or abs(s - es) > 8 for er, es in empty):
            pins.append((r, s))
    quiet = {(r, s + d) for r, s in pins for d in range(-3, 4)}   # no routing near a pin

    def row_trans(r: int) -> kdb.Trans:
        return kdb.Trans(0, r * g.row) if r % 2 == 0 else kdb.Trans(kdb.Trans.M0, 0, (r + 1) * g.row)

    for r in range(rows):
        rc = ly.create_cell(f"row_{r}")
        R_ = lambda layer, *b: rc.shapes(L[layer]).insert(kdb.Box(*b))  # noqa: E731
        kinds = []
        s = MARGIN
        while s < cols - MARGIN:
            if rng.random() < 0.08:                       # a diffusion break, 1-3 sites
                n = rng.randint(1, 3)
                kinds += [None] * n
                s += n
                continue
            kinds.append(s)
            s += 1
        kinds = kinds[:cols - 2 * MARGIN]
        # each site's column, then its gate contact where no output column runs beside it
        # (the li1 pad would come nearer than the li1 spacing); a pin's site and the next
        # keep their li1 clear of the pin strip the same way
        cols_of = {}
        for i, k in enumerate(kinds):
            s = MARGIN + i
            if k is not None and (r, s) not in empty:
                cols_of[s] = "sep" if (r, s) in pins else \
                    rng.choice(("gnd", "vdd")) if (r, s - 1) in pins else rng.choice(("gnd", "vdd", "out", "out"))
        outs = []
        for s, col in cols_of.items():
            gc = col != "out" and cols_of.get(s + 1) != "out" and (r, s) not in pins and rng.random() < 0.5
            rc.insert(kdb.CellInstArray(units[(col, gc)].cell_index(), kdb.Trans(s * g.site, 0)))
            if col == "out" and (r, s) not in quiet:
                outs.append(s)
        # met1 runs on the output columns, with a via and a met2 stub on some
        i = 0
        while i < len(outs) - 1:
            a, b = outs[i], outs[i + 1]
            if b - a <= 6 and rng.random() < 0.7 and all((r, t) not in quiet for t in range(a, b + 1)):
                xa, xb = a * g.site, b * g.site
                for xx in (xa, xb):
                    R_("mcon", xx - 85, 1445, xx + 85, 1615)
                R_("met1", xa - 115, 1415, xb + 115, 1645)
                if rng.random() < 0.5:
                    xm = xa + g.site // 2
                    R_("via", xm - 75, 1455, xm + 75, 1605)
                    R_("met2", xm - 70, 700, xm + 70, 2000)
                i += 2
            else:
                i += 1
        top.insert(kdb.CellInstArray(rc.cell_index(), row_trans(r)))

    # rails on every row edge (VGND on even edges, VPWR on odd), an mcon per site
    for b in range(rows + 1):
        y = b * g.row
        net = "VGND" if b % 2 == 0 else "VPWR"
        T_("met1", 0, y - g.m1 // 2, W, y + g.m1 // 2)
        T_("li1", 0, y - g.li // 2, W, y + g.li // 2)
        top.shapes(P["met1"]).insert(kdb.Box(0, y - g.m1 // 2, W, y + g.m1 // 2))
        top.shapes(T["met1"]).insert(kdb.Text(net, kdb.Trans(g.site, y)))
        top.insert(kdb.CellInstArray(mcon.cell_index(), kdb.Trans(g.site // 2, y),
                                     kdb.Vector(g.site, 0), kdb.Vector(0, 0), cols, 1))
    # wells and implants: the template's bands in every row, edge to edge
    for r in range(rows):
        tr = row_trans(r)
        for layer, (y0, y1) in (("nwell", g.nwell), ("nsdm", g.nsdm), ("psdm", g.psdm)):
            band = kdb.Region(kdb.Box(0, y0, W - 100 if (layer, r) == ("nwell", r_nwell) else W, y1))
            if (layer, r) == ("psdm", r_notch):        # fault: a notch in the band's lower edge
                band -= kdb.Region(kdb.Box(s_notch * g.site, y0, (s_notch + 4) * g.site, y0 + 150))
            top.shapes(L[layer]).insert(band.transformed(tr))
    # fault: one met2 shape 2 nm off the 5 nm grid, in an empty stretch of a row
    xg = (s_notch + 1) * g.site
    T_("met2", xg + 2, r_grid * g.row + 700, xg + 142, r_grid * g.row + 2000)
    # signal pins: li1 strips on an li1 x-track of their site, labelled
    pin_boxes = {}
    for k, (r, s) in enumerate(pins):
        box = kdb.Box(s * g.site + 145, 1020, s * g.site + 315, 1670).transformed(row_trans(r))
        name = f"A{k}"
        T_("li1", *_b(box))
        top.shapes(P["li1"]).insert(box)
        top.shapes(T["li1"]).insert(kdb.Text(name, kdb.Trans(box.center().x, box.center().y)))
        pin_boxes[name] = box
        if k == BLOCKED_PIN:   # fault: another net's met1 over every access point of this pin
            T_("met1", *_b(kdb.Box(s * g.site, 1000, (s + 1) * g.site, 1720).transformed(row_trans(r))))
    top.shapes(bnd).insert(kdb.Box(0, 0, W, H))
    top.flatten(-1, True)
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        c.delete()
    n = sum(top.shapes(li).size() for li in ly.layer_indexes())
    return ly, dict(shapes=n, rows=rows, sites=cols, width=W * DBU, height=H * DBU, pins=pin_boxes,
                    rails=[(b * g.row, "VGND" if b % 2 == 0 else "VPWR") for b in range(rows + 1)],
                    m1=g.m1)


def _b(box: kdb.Box) -> tuple[int, int, int, int]:
    return box.left, box.bottom, box.right, box.top


def _f(v: int) -> str:
    return f"{v * DBU:.3f}"


def write_lef(path: Path, facts: dict) -> None:
    """The block's LEF: SIZE, the signal pins (A3's shape 0.1 um too long: a fault)
    and the rails as VPWR / VGND."""
    W, H = facts["width"], facts["height"]
    L = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {CELL}", "  CLASS BLOCK ;",
         "  ORIGIN 0 0 ;", f"  SIZE {W:.3f} BY {H:.3f} ;", "  SYMMETRY X Y ;", "  SITE unithd ;"]
    for name, box in facts["pins"].items():
        top = box.top + (100 if name == f"A{LONG_PIN}" else 0)
        L += [f"  PIN {name}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;",
              f"        RECT {_f(box.left)} {_f(box.bottom)} {_f(box.right)} {_f(top)} ;", "    END", f"  END {name}"]
    half = facts["m1"] // 2
    for net, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        L += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", "      LAYER met1 ;"]
        L += [f"        RECT 0.000 {_f(y - half)} {W:.3f} {_f(y + half)} ;" for y, n in facts["rails"] if n == net]
        L += ["    END", f"  END {net}"]
    L += [f"END {CELL}", "END LIBRARY", ""]
    path.write_text("\n".join(L))


def write_liberty(path: Path, facts: dict) -> None:
    area = facts["width"] * facts["height"]
    pins = "".join(f"    pin ({n}) {{\n      direction : input ;\n    }}\n" for n in facts["pins"])
    path.write_text(f"library (naclint_bigcell) {{\n  cell ({CELL}) {{\n    area : {area:.4f} ;\n"
                    "    pg_pin (VPWR) {\n      pg_type : primary_power ;\n    }\n"
                    "    pg_pin (VGND) {\n      pg_type : primary_ground ;\n    }\n"
                    f"{pins}  }}\n}}\n")


def write(out: Path, shapes: int, template: Path = TEMPLATE, rows: int | None = None) -> dict:
    """GDS, LEF, Liberty and manifest of the block in `out`; returns its facts."""
    out.mkdir(parents=True, exist_ok=True)
    ly, facts = build(shapes, template, rows=rows)
    ly.write(str(out / "bigcell.gds"))
    del ly
    write_lef(out / "bigcell.lef", facts)
    write_liberty(out / "bigcell.lib", facts)
    (out / "bigcell.json").write_text(json.dumps({k: facts[k] for k in ("shapes", "rows", "sites", "width", "height")}))
    (out / "bigcell.toml").write_text(
        "# naclint manifest of the synthetic big cell (python -m naclint.bigcell)\n"
        'gds = "bigcell.gds"\nlef = "bigcell.lef"\nliberty = "bigcell.lib"\n'
        f'template = "{Path(template).resolve()}"\npairs = ""\n')
    return facts


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="naclint.bigcell", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--shapes", type=int, required=True, help="about this many shapes in the cell")
    ap.add_argument("--out", type=Path, required=True, help="folder for the GDS, LEF, Liberty and manifest")
    ap.add_argument("--template", type=Path, default=TEMPLATE)
    ap.add_argument("--rows", type=int, help="rows high (default: a block about as wide as high)")
    a = ap.parse_args(argv)
    if not a.template.is_file():
        print(f"naclint.bigcell: error: {a.template}: template not found", file=sys.stderr)
        return 2
    if a.rows is not None and a.rows < 4:
        print("naclint.bigcell: error: --rows: at least 4 (the planted faults sit in different rows)", file=sys.stderr)
        return 2
    facts = write(a.out, a.shapes, a.template, a.rows)
    print(f"naclint.bigcell: {facts['shapes']} shapes, {facts['rows']} rows x {facts['sites']} sites "
          f"({facts['width']:.2f} x {facts['height']:.2f} um) in {a.out / 'bigcell.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
