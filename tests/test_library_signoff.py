"""The whole library through every sign-off stage, as `make signoff` runs it."""
import os

import pytest

from nac130 import cells
from signoff import flow
from signoff.report import write_report


@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    build = tmp_path_factory.mktemp("signoff")
    return flow.signoff(list(cells.ALL), build, jobs=os.cpu_count() or 2), build


def test_every_cell_passes_every_stage(signoff_run):
    out, _ = signoff_run
    res = out["results"]
    assert set(res) == set(cells.ALL) | {flow.ARRAY}
    failures = {(n, k): s.message for n, st in res.items() for k, s in st.items() if s.ok is False}
    assert not failures
    for n, st in res.items():
        assert st["drc_magic"].ok and st["drc_klayout"].ok, n
        if n != flow.ARRAY:
            assert st["lvs"].ok, n
            logic = cells.get(n) in cells.logic()
            for c in flow.CORNERS:
                assert st[f"sim_{c}"].ok is (True if logic else None), (n, c)


def test_mcml_buffer_meets_its_limits(signoff_run, tpl):
    out, _ = signoff_run
    m = tpl["mcml"]
    for c in flow.CORNERS:
        f = out["results"]["nac130_mcml_buf_1"][f"sim_{c}"].figures
        assert f["swing"] >= m["swing_min"]
        for d in ("rise", "fall"):
            assert f[f"skew_a_z_{d}"] <= m["skew_tolerance"]
            assert f[f"tp_a_z_{d}"] > 0 and f[f"tp_a_z_n_{d}"] > 0


def test_report_lists_every_cell(signoff_run, tmp_path):
    out, _ = signoff_run
    rep = tmp_path / "signoff.md"
    write_report(out, rep)
    text = rep.read_text()
    for n in cells.ALL:
        assert f"| {n} |" in text
    assert "**FAIL**" not in text
