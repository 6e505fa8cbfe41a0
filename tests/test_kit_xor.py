"""No library cell reproduces a kit cell; the check catches a planted copy."""
import klayout.db as kdb

from nac130 import cells
from nac130.build import write_gds
from nac130.signoff import kit_xor
from nac130.signoff.tools import kit_dir

KIT = kit_dir().joinpath(*kit_xor.KIT_GDS)


def test_library_reproduces_no_kit_cell(tmp_path):
    gds = tmp_path / "nac130.gds"
    write_gds([*cells.ALL, *cells.DRAFTS], gds)
    assert kit_xor.copies(gds, KIT) == []


def test_planted_copy_is_caught(tmp_path):
    """A kit cell's four layers copied (mirrored, under another name) into our GDS."""
    gds = tmp_path / "nac130.gds"
    write_gds(["nac130_inv_1"], gds)
    ly, kit = kdb.Layout(), kdb.Layout()
    ly.read(str(gds))
    kit.read(str(KIT))
    src = kit.cell("sky130_fd_sc_hd__nand2_1")
    fake = ly.create_cell("nac130_fake_1")
    for l, d in kit_xor.LAYERS.values():
        reg = kdb.Region(src.begin_shapes_rec(kit.find_layer(l, d)))
        fake.shapes(ly.layer(l, d)).insert(reg.transformed(kdb.Trans(kdb.Trans.M90, 5000, 0)))
    ly.write(str(gds))
    assert kit_xor.copies(gds, KIT) == [("nac130_fake_1", "sky130_fd_sc_hd__nand2_1")]
