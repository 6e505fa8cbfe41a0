"""naclint's configuration, checked before any geometry is read: the template schema,
one error listing every gap, the template's row height against the library's cells,
[naclint] min_pin_access in the template, and `naclint template-draft`."""
from __future__ import annotations

import os
import re
import tomllib
from pathlib import Path

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from nac130 import cells, template as nac_template  # noqa: E402
from naclint import config, library  # noqa: E402
from naclint.checks import ALL  # noqa: E402
from naclint.cli import main  # noqa: E402
from naclint.readers import gds as gds_reader  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
TEMPLATE = REPO / "src" / "nac130" / "data" / "nac130_template.toml"
HD_TEMPLATE = REPO / "tests" / "cases" / "hd" / "sky130_fd_sc_hd_template.toml"
CASES = REPO / "tests" / "cases" / "naclint"
KIT = library.default_techlef().parents[1]          # the kit's sky130_fd_sc_hd, read in place
HD_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
HD_GDS = KIT / "gds" / "sky130_fd_sc_hd.gds"
HD_LIB = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HD_CELLS = ["sky130_fd_sc_hd__" + c for c in ("inv_1", "nand2_1", "dfxtp_1")]


def run(capsys, *args) -> tuple[int, str, str]:
    rc = main([*map(str, args)])
    o = capsys.readouterr()
    return rc, o.out, o.err


def one_error(rc: int, out: str, err: str) -> str:
    """The single stderr line of a bad-input exit."""
    assert rc == 2, out + err
    assert "Traceback" not in err and err.strip().count("\n") == 0, err
    assert err.startswith("naclint: error: ")
    return err.strip()


def no_geometry(monkeypatch) -> None:
    """Any read of GDS or LEF geometry fails the test."""
    def boom(*a, **k):
        raise AssertionError("geometry read before the configuration was checked")
    monkeypatch.setattr(gds_reader, "read", boom)
    monkeypatch.setattr(library._lef, "read", boom)


@pytest.fixture(scope="module")
def nac_gds(tmp_path_factory) -> Path:
    """The project's library, every cell of the registry."""
    from nac130 import build, cells
    out = tmp_path_factory.mktemp("config") / "nac130.gds"
    build.write_gds(list(cells.ALL), out)
    return out


# ---- the schema

def test_schema_covers_every_template_read():
    """Every template table/key the code reads (rules.tpl, tpl_str, template.raw) is in the schema."""
    tables = {e.table for e in config.SCHEMA}
    keys = {(e.table, e.key) for e in config.SCHEMA}
    seen = 0
    for f in (REPO / "src" / "naclint").rglob("*.py"):
        text = f.read_text()
        for table, key in re.findall(r'tpl(?:_str)?\(\s*"(\w+)",\s*"(\w+)"\s*\)', text):
            assert (table, key) in keys, f"{f.name}: [{table}] {key} not in naclint.config.SCHEMA"
            seen += 1
        for table in re.findall(r'(?:tpl(?:_str)?\(|template\.raw\.get\(|template\.raw\[)\s*"(\w+)"', text):
            assert table in tables, f"{f.name}: [{table}] not in naclint.config.SCHEMA"
    assert seen > 10
    assert "| [naclint] | `min_pin_access` (integer) | required |" in config.guide()


def test_committed_templates_are_complete():
    for path in (TEMPLATE, HD_TEMPLATE):
        raw = tomllib.loads(path.read_text())
        assert config.template_gaps(raw, list(ALL), lambda: path == TEMPLATE) == [], path
    assert nac_template.load(TEMPLATE).raw["naclint"]["min_pin_access"] == 1


# ---- one error for every gap, before any geometry

def test_incomplete_template_is_one_error_before_the_gds(capsys, tmp_path, monkeypatch):
    tpl = tmp_path / "t.toml"
    tpl.write_text('[library]\nname = "x"\n[site]\nname = "nosuchsite"\nwidth = "wide"\n'
                   '[rails]\nmet1_width = 0.48\n[bias]\nlayer = "met2"\n')
    garbage = tmp_path / "big.gds"
    garbage.write_bytes(b"not a gds" * 1000)
    for gds in (garbage, tmp_path / "none.gds"):
        line = one_error(*run(capsys, "check", "--gds", gds, "--template", tpl))
        assert line.startswith(f"naclint: error: {tpl}: template incomplete: ")
        for gap in ("[site] has no 'height'", "[site] width = 'wide' is not a number",
                    "no [tracks] table (needs pitch, count)", "[rails] has no 'li1_width', 'vgnd_y', 'vpwr_y'",
                    "no [wells] table (needs nwell_y0, nsdm_y0, nsdm_y1, psdm_y0, psdm_y1)",
                    "[bias] has no 'width', '<net>_y'", "no [mcml] table (needs skew_tolerance)",
                    "no [naclint] table (needs min_pin_access)"):
            assert gap in line, gap
        assert "gds" not in line.lower().replace(str(tpl).lower(), "")
    # with nothing read at all: any GDS/LEF geometry read would fail the test
    no_geometry(monkeypatch)
    line = one_error(*run(capsys, "check", "--gds", REPO / "nothing.gds", "--lef", CASES / "small.lef",
                          "--template", tpl, "--rule", "naclint.min_pin_acess=2"))
    assert "template incomplete" in line and "command line: unknown rule(s), not template keys: " \
                                              "naclint.min_pin_acess" in line


def test_only_the_selected_checks_ask(capsys, tmp_path, monkeypatch):
    """Without [wells], [naclint] and [mcml], the views check alone still runs: the
    loader needs only its own keys; the pairs of small.lib then ask for [mcml]."""
    raw = tomllib.loads(TEMPLATE.read_text())
    for t in ("wells", "naclint", "mcml", "bias"):
        del raw[t]
    tpl = tmp_path / "t.toml"
    tpl.write_text(_toml(raw))
    args = ("check", "--lef", CASES / "small.lef", "--liberty", CASES / "small.lib", "--template", tpl,
            "--pairs", "none", "--workdir", tmp_path)
    rc, out, err = run(capsys, *args, "--checks", "views")
    assert rc == 1 and "naclint: error" not in err, out + err     # runs (small.lef lacks pin A_N)
    line = one_error(*run(capsys, *args, "--checks", "views", "differential"))
    assert line.endswith("template incomplete: no [mcml] table (needs skew_tolerance) "
                         "(every key: python -m naclint.config)")
    line = one_error(*run(capsys, *args, "--checks", "wells", "pin_access"))
    assert "no [wells] table" in line and "no [naclint] table" in line and "[mcml]" not in line


def test_missing_kit_rules_listed_together(capsys, tmp_path, monkeypatch):
    empty = tmp_path / "empty.drc"
    empty.write_text("# no rules\n")
    tech = tmp_path / "m.tech"
    tech.write_text("tech\nend\n")
    no_geometry(monkeypatch)
    line = one_error(*run(capsys, "check", "--lef", CASES / "small.lef", "--template", TEMPLATE,
                          "--deck", empty, "--magic-tech", tech, "--checks", "abutment", "wells"))
    assert f"{empty}: kit rules missing: rules li.1, li.3, nwell.1, nwell.2a" in line
    assert (f"{tech}: kit rules missing: rules nwell_enc_pdiff, implant_enc_diff not found in the Magic "
            "tech file") in line


def test_stated_rule_overrides_the_template():
    inp = library.Inputs(lef=CASES / "small.lef", template=TEMPLATE, pairs=None,
                         rules={"naclint.min_pin_access": 3}, rules_source="tests")
    _, rules, _ = library.load(inp, ["pin_access"])
    r = rules.tpl("naclint", "min_pin_access")
    assert (r.value, r.name, r.source) == (3, "naclint.min_pin_access", "tests")
    _, rules, _ = library.load(library.Inputs(lef=CASES / "small.lef", template=TEMPLATE, pairs=None))
    assert rules.tpl("naclint", "min_pin_access").source == str(TEMPLATE)


def test_site_size_from_the_kit(tmp_path):
    """[site] width/height left out: the tech LEF's SITE of that name supplies them."""
    raw = tomllib.loads(HD_TEMPLATE.read_text())
    del raw["site"]["width"], raw["site"]["height"]
    tpl = tmp_path / "t.toml"
    tpl.write_text(_toml(raw))
    _, rules, notes = library.load(library.Inputs(lef=HD_LEF, template=tpl, pairs=None, cells=HD_CELLS[:1]),
                                   ["abutment"])
    h = rules.tpl("site", "height")
    assert h.value == 2.72 and h.source.endswith("sky130_fd_sc_hd__nom.tlef")
    assert any("[site] height not in the template: 2.72 um from SITE unithd" in n and
               "a default the kit supplies" in n for n in notes)


# ---- the row height

@pytest.mark.parametrize("views", ["lef", "gds"])
def test_kit_cells_without_template_is_a_height_error(capsys, tmp_path, monkeypatch, views):
    real = gds_reader.read

    def boundary_only(*a, **k):     # only a read of named layers (the boundary) may happen
        if k.get("layers") is None:
            pytest.fail("full GDS read")
        return real(*a, **k)
    monkeypatch.setattr(gds_reader, "read", boundary_only)
    args = ["--gds", HD_GDS] + (["--lef", HD_LEF] if views == "lef" else [])
    line = one_error(*run(capsys, "check", *args, "--cells", *HD_CELLS, "--pairs", "none", "--workdir", tmp_path))
    src = HD_LEF if views == "lef" else HD_GDS
    assert line == (f"naclint: error: {src}: cell height 2.720 um (3 of 3 cells) does not match the "
                    f"template's row height 4.080 um ({_shown(TEMPLATE)}, naclint's default: no template "
                    "given): give the library's own template (--template; `naclint template-draft` "
                    "writes a starting one)")


def test_height_error_for_a_given_template_and_frame_checks_only(capsys, tmp_path):
    args = ("check", "--lef", HD_LEF, "--cells", *HD_CELLS, "--pairs", "none", "--template", TEMPLATE,
            "--workdir", tmp_path)
    line = one_error(*run(capsys, *args, "--checks", "abutment"))
    assert "cell height 2.720 um" in line and "row height 4.080 um" in line and "default" not in line
    rc, out, err = run(capsys, *args, "--checks", "views")       # views do not place cells in rows
    assert rc in (0, 1) and "naclint: error" not in err, err


def test_flags_only_on_the_project_library(capsys, nac_gds, tmp_path):
    rc, out, err = run(capsys, "check", "--gds", nac_gds, "--no-pex", "--workdir", tmp_path)
    assert rc == 0 and out == "", out + err                        # the clean library: no finding
    assert "naclint: error" not in err and f"0 finding(s) in {len(cells.ALL)} cell(s)" in err
    assert f"naclint: note: no template given: using nac130's {TEMPLATE}" in err


# ---- template-draft

def test_template_draft_reproduces_the_hd_template(capsys, tmp_path):
    out = tmp_path / "draft.toml"
    rc, stdout, err = run(capsys, "template-draft", "--lef", HD_LEF, "--gds", HD_GDS, "--liberty", HD_LIB,
                          "--out", out)
    assert rc == 0 and stdout == "" and err == "", err
    draft = tomllib.loads(out.read_text())
    want = tomllib.loads(HD_TEMPLATE.read_text())
    for table, keys in want.items():
        for key, value in keys.items():
            got = draft.get(table, {}).get(key)
            if key == "cells":
                assert sorted(got) == sorted(value)
            elif isinstance(value, str):
                assert got == value, (table, key)
            else:
                assert got == pytest.approx(value, abs=1e-9), (table, key, got, value)
    assert set(draft) == set(want)
    nac_template.load(out)                                         # the loader takes it
    assert config.template_gaps(draft, list(ALL)) == []            # and naclint's schema
    # every number says where it was found
    for ln in out.read_text().splitlines():
        if re.match(r"\w+ = [-0-9]", ln):
            assert "#" in ln, ln


def test_template_draft_to_stdout_and_used_by_check(capsys, tmp_path):
    rc, text, err = run(capsys, "template-draft", "--lef", HD_LEF, "--gds", HD_GDS)
    assert rc == 0 and text.startswith("# Row template of sky130_fd_sc_hd") and "vdd" not in text
    tpl = tmp_path / "hd.toml"
    tpl.write_text(text)
    rc, out, err = run(capsys, "check", "--lef", HD_LEF, "--gds", HD_GDS, "--cells", *HD_CELLS,
                       "--pairs", "none", "--template", tpl, "--no-pex", "--workdir", tmp_path)
    assert rc in (0, 1) and "naclint: error" not in err, err


def test_template_draft_bad_lef_is_one_line(capsys, tmp_path):
    line = one_error(*run(capsys, "template-draft", "--lef", CASES / "bad_end.lef", "--gds", HD_GDS))
    assert "bad_end.lef:16: END B does not close PIN A" in line
    line = one_error(*run(capsys, "template-draft", "--lef", tmp_path / "nope.lef", "--gds", HD_GDS))
    assert line.endswith("nope.lef: LEF file not found")
    line = one_error(*run(capsys, "template-draft", "--lef", CASES / "small.lef", "--gds", HD_GDS))
    assert "holds none of the 1 MACROs of small.lef" in line


def _toml(raw: dict) -> str:
    """A flat two-level TOML writer for test templates."""
    def val(v):
        if isinstance(v, str):
            return f'"{v}"'
        if isinstance(v, list):
            return "[" + ", ".join(val(x) for x in v) + "]"
        return repr(v)
    return "".join(f"[{t}]\n" + "".join(f"{k} = {val(v)}\n" for k, v in kv.items()) for t, kv in raw.items())


def _shown(p: Path) -> str:
    try:
        return str(p.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(p)
