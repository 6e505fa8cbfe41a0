"""Sign-off stages fail on planted faults the damaged-library run
(nac130.signoff.damage, tests/test_damage.py: spacing cut, removed contact, swapped
pins, cut node, moved LEF pin, halved delay) does not make: a wrong schematic
width, a wrong Verilog model, extra metal on one MCML output."""
from __future__ import annotations

import dataclasses

from nac130 import cells
from nac130.generate import build
from nac130.signoff import flow, magic

from conftest import write_between_taps


def _gds(canvas, tmp_path):
    return write_between_taps(canvas, tmp_path / f"{canvas.name}.gds").resolve()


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
