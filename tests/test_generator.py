"""The cell generator: every registered cell draws inside the template."""
import dataclasses

import pytest

from nac130 import cells
from nac130.generate import LayoutError, build
from nac130.spec import Chain, Gate


@pytest.mark.parametrize("name", sorted(cells.ALL))
def test_cell_fits_the_template(name, tpl):
    c = build(cells.get(name))
    sites = c.width / tpl.site_width
    assert abs(sites - round(sites)) < 1e-9 and sites >= 1
    assert c.height == pytest.approx(tpl.height)
    assert len(c.on("prBoundary")) == 1
    pins = {p.name for p in c.pins}
    assert set(cells.get(name).ports) <= pins | {"VNB", "VPB"}
    for r in c.rects:
        if r.layer in ("diff", "poly", "licon", "mcon", "via"):
            assert 0 < r.x0 and r.x1 < c.width, f"{name}: {r} crosses the cell edge"


def test_mcml_cells_declare_their_pairs():
    for s in cells.logic():
        if s.family == "mcml":
            paired = {p for pr in s.pairs for p in pr}
            assert set(s.inputs) | set(s.outputs) <= paired, s.name


def test_too_wide_a_device_is_refused():
    spec = cells.get("nac130_inv_1")
    bad = dataclasses.replace(spec, chains=(Chain("n", 2.0, ("VGND", Gate("A"), "Y")),))
    with pytest.raises(LayoutError, match="exceeds the template row"):
        build(bad)


def test_clashing_gates_are_refused():
    spec = cells.get("nac130_inv_1")
    bad = dataclasses.replace(spec, chains=(Chain("n", 0.65, ("VGND", Gate("A"), "Y")),
                                            Chain("p", 0.96, ("VPWR", Gate("B"), "Y"))))
    with pytest.raises(LayoutError, match="clash"):
        build(bad)
