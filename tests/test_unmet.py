"""The brief in the project, the one list of unmet rows (tech/unmet.toml),
the audit that every brief row is built or listed, `make unmet` and
`make release`.  Planted: a row removed while its figure fails, a row added
for a met figure, a built cell dropped from the registry."""
from __future__ import annotations

import subprocess
import tarfile
from dataclasses import replace
from pathlib import Path

import pytest

from nac130 import cells
from nac130.signoff import brief, release, unmet

REPO = Path(__file__).resolve().parents[1]
SHARED_BRIEF = REPO.parent / "shared" / "brief.toml"


@pytest.fixture(scope="module")
def built():
    return brief.claims()


@pytest.fixture(scope="module")
def rows():
    return unmet.load()


def test_brief_is_the_shared_one():
    """`make brief` copies it; while the shared file is beside the project the two are equal."""
    rows = unmet.brief_rows()
    assert len(rows) > 50 and {"cell.mcml_buf", "check.antenna", "corner.ss_100C_1v60"} <= set(rows)
    if SHARED_BRIEF.is_file():
        assert (REPO / "tech" / "brief.toml").read_bytes() == SHARED_BRIEF.read_bytes(), \
            f"tech/brief.toml differs from {SHARED_BRIEF}: run make brief"


def test_every_brief_row_is_built_or_listed(rows, built):
    problems = brief.audit(rows, unmet.brief_rows(), built)
    assert not problems, "\n".join(problems)


def test_seeded_rows_stand(rows, built):
    """What this list was seeded with is not built (or not met): each row is
    unclaimed by the code, or waits on rows that are."""
    ids = {r.id for r in rows}
    assert {"cell.rfn", "cell.rfp", "figure.bias_dc", "corner.ss_100C_1v60", "corner.ff_n40C_1v95",
            "check.antenna", "check.tap_spacing", "study.xor3_adder_row"} <= ids
    for r in rows:
        assert r.id not in built or r.points or r.needs, r.id


def test_a_built_cell_dropped_from_the_registry_fails_the_audit(rows):
    shipped = {n: s for n, s in cells.ALL.items() if n != "nac130_mcml_xor3_1"}
    problems = brief.audit(rows, unmet.brief_rows(), brief.claims(cells=shipped))
    assert any(p.startswith("cell.mcml_xor3: neither built nor in unmet.toml") for p in problems), problems


def test_a_draft_claims_nothing(built):
    assert "cell.rfn" not in built and cells.DRAFTS["nac130_mcml_rfn_1"].brief == "cell.rfn"


def test_a_check_dropped_from_naclint_fails_the_audit(rows):
    from naclint.checks import ALL
    problems = brief.audit(rows, unmet.brief_rows(), brief.claims(checks={k: v for k, v in ALL.items()
                                                                          if k != "wells"}))
    assert any(p.startswith("check.wells: neither built") for p in problems), problems


def test_a_row_for_something_built_and_met_fails_the_audit(rows, built):
    extra = unmet.Row("cell.mcml_buf", "x", "x", "x", "x")
    problems = brief.audit([*rows, extra], unmet.brief_rows(), built)
    assert any(p.startswith("cell.mcml_buf: listed but built") for p in problems), problems
    # a figure row needs failing points or unmet rows it waits for
    extra = unmet.Row("figure.gain", "x", "x", "x", "x")
    problems = brief.audit([*rows, extra], unmet.brief_rows(), built)
    assert any(p.startswith("figure.gain: listed but built") for p in problems), problems
    # waiting on a row that is built is no reason
    extra = unmet.Row("figure.gain", "x", "x", "x", "x", needs=["corner.tt_025C_1v80"])
    problems = brief.audit([*rows, extra], unmet.brief_rows(), built)
    assert any("needs corner.tt_025C_1v80, which is built" in p for p in problems), problems


def test_a_figure_row_removed_while_it_fails_fails(rows, tmp_path):
    bias = unmet.row("figure.bias_dc", rows)
    assert bias and bias.points
    measured = dict(bias.points)
    assert unmet.check_figure("figure.bias_dc", measured, rows, tmp_path) == []
    without = [r for r in rows if r.id != "figure.bias_dc"]
    problems = unmet.check_figure("figure.bias_dc", measured, without, tmp_path)
    assert len(problems) == len(measured) and all("is not in unmet.toml" in p for p in problems)


def test_a_listed_point_met_now_fails(rows, tmp_path):
    bias = unmet.row("figure.bias_dc", rows)
    first, *rest = bias.points
    problems = unmet.check_figure("figure.bias_dc", {p: bias.points[p] for p in rest}, rows, tmp_path)
    assert problems == [f"figure.bias_dc: {first} met now: remove the row (or that point of it) from unmet.toml"]
    # a point added to a figure that is met: measured within its limit now
    planted = [replace(r, points={"nac130_mcml_buf_1 tt skew_a_z_rise": 0.2}, test=brief.LIB_SIGNOFF)
               if r.id == "figure.skew" else r for r in rows]
    problems = unmet.check_figure("figure.skew", {}, planted, tmp_path)
    assert problems and "met now: remove the row" in problems[0]


def test_a_listed_value_must_be_what_is_measured(rows, tmp_path):
    bias = unmet.row("figure.bias_dc", rows)
    p, v = next(iter(bias.points.items()))
    measured = {**bias.points, p: v * 1.05}
    problems = unmet.check_figure("figure.bias_dc", measured, rows, tmp_path)
    assert problems == [f"figure.bias_dc: {p} measured {v * 1.05:.4g}, listed {v}: update the row"]
    assert not unmet.check_figure("figure.bias_dc", {**bias.points, p: v * 1.002}, rows, tmp_path)


def test_a_malformed_list_names_the_file_and_row(tmp_path):
    bad = tmp_path / "unmet.toml"
    bad.write_text('[[row]]\nid = "check.antenna"\nmissing = "x"\nlimit = "x"\nmeasured = "x"\n')
    with pytest.raises(unmet.UnmetError, match=rf"{bad}: row 1 \(check.antenna\): no command"):
        unmet.load(bad)
    bad.write_text('[[row]]\nid = "check.nothing"\nmissing = "x"\nlimit = "x"\nmeasured = "x"\ncommand = "x"\n')
    with pytest.raises(unmet.UnmetError, match="check.nothing is neither a row of brief.toml"):
        unmet.load(bad)
    bad.write_text('[[row]]\nid = "figure.swing"\nmissing = "x"\nlimit = "x"\nmeasured = "x"\ncommand = "x"\n'
                   '[row.points]\n"a" = 1.0\n')
    with pytest.raises(unmet.UnmetError, match="points without the test"):
        unmet.load(bad)
    bad.write_text("[[row]\n")
    with pytest.raises(unmet.UnmetError, match=f"{bad}: malformed TOML"):
        unmet.load(bad)


def test_make_unmet_prints_every_row(rows):
    r = subprocess.run(["make", "-s", "unmet"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.startswith(f"unmet: {len(rows)} row(s)")
    for row in rows:
        assert f"- {row.id}: " in r.stdout
    assert unmet.text([], {}) == "unmet: none"


def test_ci_ends_with_the_unmet_list():
    lines = [ln for ln in (REPO / ".ci" / "run").read_text().splitlines() if ln.strip()
             and not ln.lstrip().startswith("#")]
    assert lines[-2].startswith("make -s unmet") and lines[-1] == "exit $rc"
    assert "make test" in lines and "set -e" not in "\n".join(lines)   # unmet prints whatever make test did


def test_release_is_refused_while_a_row_stands(rows, tmp_path, capsys):
    assert release.main(["--out", str(tmp_path), "--no-tag"]) == 1
    err = capsys.readouterr().err.strip()
    assert err.startswith(f"release: refused: {len(rows)} row(s) of tech/unmet.toml") and "cell.rfn" in err
    assert not list(tmp_path.iterdir())
    empty = tmp_path / "unmet.toml"
    empty.write_text("# every row built and met\n")
    assert release.main(["--unmet", str(empty), "--out", str(tmp_path / "rel"), "--no-tag"]) == 0
    with tarfile.open(tmp_path / "rel" / f"nac130-{release.version()}.tar.gz") as t:
        names = {Path(n).name for n in t.getnames()}
    assert {"nac130.lef", "nac130_tt.lib", "nac130_ss.lib", "nac130.v"} <= names
