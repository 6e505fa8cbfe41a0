"""The template file: one source of truth, loud about bad input."""
from pathlib import Path

import pytest

from nac130 import template


def test_numbers_of_the_12_track_template(tpl):
    assert tpl.height == pytest.approx(12 * tpl.num("tracks", "pitch"))
    assert tpl.num("tracks", "pitch") == pytest.approx(0.34)
    assert tpl.height == pytest.approx(4.08)
    assert tpl.site_width == pytest.approx(tpl.num("tracks", "x_pitch"))
    assert tpl.name == "nac130"


def test_bias_tracks_clear_of_rails(tpl):
    half = (tpl.num("bias", "width") + tpl.num("rails", "met1_width")) / 2
    for key in ("rfn_y", "rfp_y"):
        y = tpl.num("bias", key)
        assert abs(y - tpl.num("rails", "vgnd_y")) >= half
        assert abs(y - tpl.num("rails", "vpwr_y")) >= half


def test_missing_file_names_the_file(tmp_path: Path):
    with pytest.raises(template.TemplateError, match="nope.toml"):
        template.load(tmp_path / "nope.toml")


def test_malformed_file_names_file_and_line(tmp_path: Path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[site]\nwidth = 0.46\nheight = = 4.08\n")
    with pytest.raises(template.TemplateError, match=r"bad.toml:3"):
        template.load(bad)


def test_bias_track_on_a_rail_is_refused(tmp_path: Path):
    text = template.TEMPLATE_FILE.read_text().replace("rfn_y = 0.51", "rfn_y = 0.20")
    f = tmp_path / "t.toml"
    f.write_text(text)
    with pytest.raises(template.TemplateError, match="touches a rail"):
        template.load(f)
