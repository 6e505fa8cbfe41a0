"""Issue 8: damaged copies of the library (nac130.signoff.damage) are each caught by
the sign-off stage meant to catch them, and the same stages pass on the clean
library.  One run of the real stages (about a minute with 2 jobs)."""
from __future__ import annotations

from collections import Counter

import pytest

from nac130 import cells, template
from nac130.generate import build
from nac130.signoff import damage

OUT = template.REPO / "build" / "damage_test"


@pytest.fixture(scope="module")
def result():
    return damage.run(OUT, jobs=2)


def test_no_damaged_copy_passes_and_the_expected_stage_catches_it(result):
    assert result["problems"] == []
    for dmg, copy in result["damaged"]:
        failed = {s for s, r in copy.results.items() if r.ok is False}
        assert failed, f"{dmg.id} passed every stage"
        hit = failed & set(dmg.expect)
        assert hit == set(dmg.expect) if dmg.expect_all else hit, (dmg.id, failed)


def test_spacing_cut_is_reported_as_the_kit_spacing_rule(result):
    rule = {"met1": ("met1.2", "m1.2"), "li1": ("li.3", "li.3")}
    for dmg, copy in result["damaged"]:
        if dmg.kind == "spacing":
            magic_id, deck_id = rule[dmg.args[0]]
            assert f"({magic_id})" in copy.results["drc_magic"].message, copy.results["drc_magic"].message
            assert f"{deck_id} x" in copy.results["drc_klayout"].message, copy.results["drc_klayout"].message


def test_clean_library_passes_the_same_stages(result):
    for c in result["clean"]:
        assert c.results and all(r.ok for r in c.results.values()), \
            {s: r.message for s, r in c.results.items() if not r.ok}
    # every stage that ran on a damaged copy also ran on that cell's clean copy
    clean = {c.cell: set(c.results) for c in result["clean"]}
    for dmg, copy in result["damaged"]:
        assert set(copy.results) <= clean[dmg.cell], dmg.id


def test_each_class_on_two_cells_of_both_families(result):
    per = Counter(d.cls for d, _ in result["damaged"])
    assert sorted(per) == [1, 2, 3, 4, 5] and min(per.values()) >= 2
    for k in (1, 2, 4, 5):   # class 3 needs an asymmetric cell: no two-input CMOS cell exists
        fams = {cells.get(d.cell).family for d, _ in result["damaged"] if d.cls == k}
        assert fams == {"cmos", "mcml"}, k


def test_each_copy_differs_from_clean_in_the_damaged_view_only(result):
    """GDS damage: only the damaged cell's geometry differs; LEF / Liberty
    damage: that file differs and the GDS is the clean one."""
    import klayout.db as kdb
    clean = kdb.Layout()
    clean.read(str(OUT / "clean" / "nac130.gds"))
    ref = next(c for c in result["clean"])
    for dmg, copy in result["damaged"]:
        ly = kdb.Layout()
        ly.read(str(copy.gds))
        differs = {c.name for c in clean.each_cell() if _cell_differs(clean, ly, c.name)}
        assert differs == ({dmg.cell} if dmg.view == "gds" else set()), (dmg.id, differs)
        assert (copy.lef.read_text() != ref.lef.read_text()) == (dmg.view == "lef"), dmg.id
        assert (copy.liberty.read_text() != ref.liberty.read_text()) == (dmg.view == "liberty"), dmg.id


def _cell_differs(a, b, name: str) -> bool:
    """Any shape or text of `name` differs (merged geometry, so a re-split copy still compares equal)."""
    import klayout.db as kdb
    for li in a.layer_indexes():
        lb = b.find_layer(a.get_info(li))
        sa = a.cell(name).shapes(li)
        sb = b.cell(name).shapes(lb) if lb is not None else kdb.Shapes()
        geo = [kdb.Region(s).merged() for s in (sa, sb)]
        if not (geo[0] ^ geo[1]).is_empty() and (geo[0].area() or geo[1].area()):
            return True
        texts = [sorted(str(x) for x in s.each() if x.is_text()) for s in (sa, sb)]
        if texts[0] != texts[1]:
            return True
    return False


def test_report_names_the_catching_stage(result):
    text = damage.report(result)
    for dmg, _ in result["damaged"]:
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| {dmg.cls} | {dmg.cell} | {dmg.what}"))
        assert "(met)" in row and "**none**" not in row


def test_a_cell_without_the_needed_shape_is_a_one_line_error():
    cv = build(cells.get("nac130_tap_1"))
    with pytest.raises(damage.DamageError, match="nac130_tap_1: 0 gate contacts on A"):
        damage.remove_contact(None, cv, "A")
    with pytest.raises(damage.DamageError, match="no PIN A in the LEF"):
        damage.move_lef_pin(f"MACRO {cv.name}\nEND {cv.name}\n", cv, "A", 0.46, 0.34)
