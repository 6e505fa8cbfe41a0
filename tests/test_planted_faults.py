"""Every sign-off stage fails on a planted fault (the tools exit 0 either way,
so these prove the harness reads real evidence)."""
from __future__ import annotations

import dataclasses

from nac130 import cells
from nac130.generate import build
from signoff import flow, klayout_deck, magic

from conftest import write_between_taps


def _gds(canvas, tmp_path):
    return write_between_taps(canvas, tmp_path / f"{canvas.name}.gds").resolve()


def test_clean_inverter_passes_every_stage(tmp_path, tpl):
    gds = _gds(build(cells.get("nac130_inv_1")), tmp_path)
    top = "nac130_inv_1__taps"
    assert magic.drc(gds, top, tmp_path / "m").ok
    assert klayout_deck.run_deck(gds, top, tmp_path / "k").ok
    assert flow.lvs_stage("nac130_inv_1", gds, tmp_path / "l").ok


def test_spacing_cut_fails_both_drc_decks(tmp_path):
    cv = build(cells.get("nac130_inv_1"))
    y = next(r for r in cv.on("met1", "Y"))
    cv.rect("met1", y.x0 - 0.10 - 0.14, 1.0, y.x0 - 0.10, 1.5)   # 0.10 um gap, rule 0.14
    gds = _gds(cv, tmp_path)
    m = magic.drc(gds, "nac130_inv_1__taps", tmp_path / "m")
    k = klayout_deck.run_deck(gds, "nac130_inv_1__taps", tmp_path / "k")
    assert not m.ok and m.errors > 0 and any("met1.2" in r for r in m.details)
    assert not k.ok and k.details.get("m1.2", 0) > 0


def test_removed_gate_contact_fails_lvs(tmp_path):
    cv = build(cells.get("nac130_mcml_buf_1"))
    pad = next(r for r in cv.on("li1", "A"))           # the A gate pad
    licon = next(r for r in cv.on("licon") if r.intersect(pad))
    cv.rects.remove(licon)                             # the only contact from A to its gate
    r = flow.lvs_stage("nac130_mcml_buf_1", _gds(cv, tmp_path), tmp_path / "l")
    assert not r.ok, r.message


def test_schematic_with_wrong_width_fails_lvs(tmp_path):
    sch = flow.schematic("nac130_mcml_buf_1").read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(sch.replace("XMA Z_N A TAIL VNB sky130_fd_pr__nfet_01v8 w=0.42",
                               "XMA Z_N A TAIL VNB sky130_fd_pr__nfet_01v8 w=0.84"))
    assert bad.read_text() != sch
    gds = _gds(build(cells.get("nac130_mcml_buf_1")), tmp_path)
    r = flow.lvs_stage("nac130_mcml_buf_1", gds, tmp_path / "l", sch=bad)
    assert not r.ok and "property" in r.message.lower(), r.message


def test_model_disagreeing_with_the_circuit_fails_simulation(tmp_path, tpl):
    spec = cells.get("nac130_inv_1")
    gds = _gds(build(spec), tmp_path)
    pex = magic.extract(gds, spec.name, tmp_path / "pex", parasitic=True)
    assert pex.ok
    good = flow.sim_stage(spec, pex.spice, "tt", tmp_path / "good", tpl)
    assert good.ok, good.message
    wrong = dataclasses.replace(spec, verilog="assign Y = A;")
    bad = flow.sim_stage(wrong, pex.spice, "tt", tmp_path / "bad", tpl)
    assert not bad.ok and "model says" in bad.message


def test_extra_metal_on_one_output_fails_the_skew_limit(tmp_path, tpl):
    spec = cells.get("nac130_mcml_buf_1")
    cv = build(spec)
    # a met1 plate hung on Z only: OUT and OUTB no longer switch alike
    cv.rect("met1", 0.70, 1.30, 4.48, 3.25, "Z")
    gds = _gds(cv, tmp_path)
    pex = magic.extract(gds, spec.name, tmp_path / "pex", parasitic=True)
    assert pex.ok
    r = flow.sim_stage(spec, pex.spice, "tt", tmp_path / "sim", tpl)
    assert not r.ok and "skew" in r.message, r.message
