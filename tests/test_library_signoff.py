"""The whole library through every sign-off stage, as `make signoff` runs it."""
from collections import defaultdict

import pytest

from nac130 import cells
from nac130.signoff import flow, tools, unmet
from nac130.signoff.figures import FIGURES
from nac130.signoff.report import write_report

# judged by the sign-off sims of the shipped cells (figure.bias_dc: tests/test_bias_cells.py)
SIGNOFF_FIGURES = [f for f in FIGURES if f != "figure.bias_dc"]


@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    build = tmp_path_factory.mktemp("signoff")
    return flow.signoff(list(cells.ALL), build, jobs=tools.cpus()), build


def test_every_cell_passes_every_stage(signoff_run):
    """Every stage passes but for figures past their limits, and those are
    exactly the points the unmet list holds (tech/unmet.toml): a miss not
    listed, or a listed point met now, fails."""
    out, _ = signoff_run
    res = out["results"]
    assert set(res) == set(cells.ALL) | {flow.ARRAY}
    failures = {(n, k): s.message for n, st in res.items() for k, s in st.items()
                if s.ok is False and not s.figures_only}
    assert not failures
    for n, st in res.items():
        assert st["drc_magic"].ok and st["drc_klayout"].ok, n
        if n != flow.ARRAY:
            assert st["lvs"].ok, n
            logic = cells.get(n) in cells.logic()
            for c in flow.CORNERS:
                s = st[f"sim_{c}"]
                assert (s.ok or s.figures_only) if logic else s.ok is None, (n, c)
    measured = defaultdict(dict)
    for st in res.values():
        for s in st.values():
            for f, pts in s.fails.items():
                measured[f].update(pts)
    assert set(measured) <= set(SIGNOFF_FIGURES), set(measured)
    problems = [p for f in SIGNOFF_FIGURES for p in unmet.check_figure(f, measured.get(f, {}))]
    assert not problems, "\n".join(problems)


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
    failed = any(s.ok is False for st in out["results"].values() for s in st.values())
    assert ("**FAIL**" in text) is failed       # a figure past its limit shows, listed or not
