"""naclint's marker database: each damaged copy of the library, linted through the
CLI with --lyrdb, gives one finding per fault, filed under the damaged cell only,
with markers (polygons and edges, in that cell's own coordinates) that overlap
the damage; the database names the layout it is about; a finding with no place
in the layout is tagged cell-level, never put at (0, 0)."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from naclint import connect, damage, library  # noqa: E402
from naclint.cli import main  # noqa: E402
from naclint.readers import gds as gds_reader  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CDL = REPO / "cells" / "schematics"
INV, BUF, MUX2 = "nac130_inv_1", "nac130_mcml_buf_1", "nac130_mcml_mux2_1"

# (id, cell, damage applied to a klayout.db.Layout, nets whose geometry is the damage
# (a label swap renames nets: it changes no shape), the findings it must give)
CASES = [
    ("nwell-pulled-in", INV, lambda ly: damage.nwell_edge(ly, INV, 0.1), (), 1),
    ("nwell-hole", INV, lambda ly: damage.nwell_hole(ly, INV, 3.8, 0.2), (), 1),
    ("bias-shift", BUF, lambda ly: damage.bias_shift(ly, BUF, "RFN", 0.51, 0.26, 0.1, "met2"), (), 1),
    ("pin-offgrid", INV, lambda ly: damage.pin_offgrid(ly, INV, "Y", 0.002), (), 1),
    # met1 grown to the edge: the seam, the output pair's wiring and a blocked pin (A_N)
    ("extra-metal", BUF, lambda ly: damage.extra_metal(ly, BUF, "Z", 0.07), (), 3),
    ("swap-inputs", BUF, lambda ly: damage.swap_labels(ly, BUF, "A", "A_N"), ("A", "A_N"), 1),
    ("swap-select", MUX2, lambda ly: damage.swap_labels(ly, MUX2, "S", "S_N"), ("S", "S_N"), 1),
]


@pytest.fixture(scope="module")
def clean(tmp_path_factory) -> Path:
    from nac130 import build, cells
    out = tmp_path_factory.mktemp("markers") / "nac130.gds"
    build.write_gds([n for n in cells.ALL if (CDL / f"{n}.spice").exists()], out)
    return out


def _shapes(path: Path, cell: str) -> dict[tuple[int, int], kdb.Region]:
    """Every shape of `cell` per GDS layer/datatype (dbu 0.001 um)."""
    ly = kdb.Layout()
    ly.read(str(path))
    c = ly.cell(cell)
    return {(ly.get_info(li).layer, ly.get_info(li).datatype): kdb.Region(c.shapes(li)) for li in ly.layer_indexes()}


def _damage_region(clean: Path, bad: Path, cell: str, nets: tuple[str, ...]) -> kdb.Region:
    """Where the damaged cell differs from the clean one (dbu, the cell's coordinates)."""
    if nets:     # renamed nets: their geometry in the clean cell
        c = gds_reader.read(clean, cells=[cell])[cell]
        n = connect.extract(c, _techlef())
        reg = kdb.Region()
        for net in nets:
            reg += n.region(net)
        return reg.merged()
    a, b = _shapes(clean, cell), _shapes(bad, cell)
    out = kdb.Region()
    for key in set(a) | set(b):
        out += a.get(key, kdb.Region()) ^ b.get(key, kdb.Region())
    return out.merged()


def _techlef():
    from naclint.readers import techlef
    return techlef.read(library.default_techlef())


def _items(db_path: Path) -> tuple[rdb.ReportDatabase, list[tuple[str, list, str, bool]]]:
    db = rdb.ReportDatabase("")
    db.load(str(db_path))
    tag = db.tag_id("cell-level")
    items = []
    for it in db.each_item():
        shapes, text = [], ""
        for v in it.each_value():
            if v.is_string():
                text = v.string()
            elif v.is_polygon():
                shapes.append(v.polygon())
            elif v.is_edge():
                shapes.append(v.edge())
            elif v.is_box():
                shapes.append(v.box())
        items.append((db.cell_by_id(it.cell_id()).name(), shapes, text, it.has_tag(tag)))
    return db, items


def _dbu(shape) -> kdb.Region | kdb.Edges:
    to_dbu = kdb.CplxTrans(0.001).inverted()
    if isinstance(shape, kdb.DEdge):
        return kdb.Edges([to_dbu * shape])
    if isinstance(shape, kdb.DBox):
        return kdb.Region(to_dbu * shape)
    return kdb.Region(to_dbu * shape)


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_markers_overlap_the_damage(case, clean, tmp_path, capsys):
    name, cell, apply, nets, count = case
    ly = kdb.Layout()
    ly.read(str(clean))
    apply(ly)
    bad = tmp_path / f"{name}.gds"
    ly.write(str(bad))
    db_path = tmp_path / f"{name}.lyrdb"
    rc = main(["check", "--gds", str(bad), "--cdl", str(CDL), "--no-pex", "--lyrdb", str(db_path),
               "--workdir", str(tmp_path / "w")])
    out = capsys.readouterr()
    assert rc == 1, out.out + out.err
    db, items = _items(db_path)
    assert db.original_file == str(bad.resolve())
    assert db.top_cell_name in {c.name for c in ly.each_cell()}
    assert len(items) == count, out.out
    hurt = _damage_region(clean, bad, cell, nets)
    assert not hurt.is_empty()
    boundary = kdb.Region(ly.cell(cell).bbox_per_layer(ly.layer(235, 4)))
    for where, shapes, text, cell_level in items:
        assert where == cell, text                      # filed under the damaged cell only
        assert shapes and not cell_level, text          # a place in the layout
        marks = [_dbu(s) for s in shapes]
        assert any(not m.interacting(hurt).is_empty() for m in marks), (text, shapes)
        for m in marks:                                 # in the cell's own frame
            assert not m.interacting(boundary).is_empty(), (text, m)


def test_cell_level_finding_is_tagged_not_at_the_origin(tmp_path, capsys):
    """A pin missing from the LEF has no shape to point at: tagged cell-level and
    marked by the cell's outline; the text says so instead of giving (0, 0)."""
    cases = REPO / "tests" / "cases" / "naclint"
    db_path = tmp_path / "views.lyrdb"
    rc = main(["check", "--lef", str(cases / "small.lef"), "--liberty", str(cases / "small.lib"),
               "--checks", "views", "--pairs", "none", "--lyrdb", str(db_path), "--workdir", str(tmp_path / "w")])
    out = capsys.readouterr().out
    assert rc == 1
    assert "(cell-level)" in out and "at (0.000, 0.000)" not in out
    db, items = _items(db_path)
    assert db.original_file == str((cases / "small.lef").resolve())
    level = [i for i in items if i[3]]
    assert level and all(len(s) == 1 and isinstance(s[0], kdb.DBox) and s[0].area() > 0 for _, s, _, _ in level)
