"""Progress lines of the long flows (nac130.progress): the printer itself, and
the sign-off and characterisation flows with their tools stubbed (seconds, not
the ~17 minutes of real runs)."""
from __future__ import annotations

import io
import re
import threading
from pathlib import Path

import pytest

from nac130.progress import Progress

LINE = re.compile(r"^(\w+): \[(\d+)/(\d+)\] (\S+) (pass|FAIL) \d+\.\d s(  pass: [\w ]+)?(  fail: [\w ]+)?$")
SUMMARY = re.compile(r"^(\w+): (\d+) passed, (\d+) failed(, \d+ not run)? of \d+ \w+ in \d+\.\d s(; failed: .*)?$")


def test_lines_and_summary() -> None:
    out = io.StringIO()
    with Progress("demo", 3, stream=out) as p:
        p.done("a", 1.25, ["drc", "lvs"])
        p.done("b", 0.0, ["drc"], ["lvs", "sim_tt"])
        p.done("c", 2.0, ok=False)
    lines = out.getvalue().splitlines()
    assert lines[0] == "demo: 3 cells to run"
    assert lines[1] == "demo: [1/3] a pass 1.2 s  pass: drc lvs"
    assert lines[2] == "demo: [2/3] b FAIL 0.0 s  pass: drc  fail: lvs sim_tt"
    assert lines[3] == "demo: [3/3] c FAIL 2.0 s"
    assert re.fullmatch(r"demo: 1 passed, 2 failed of 3 cells in \d+\.\d s; failed: b c", lines[4])
    assert len(lines) == 5


def test_parts_make_one_line_in_stage_order() -> None:
    out = io.StringIO()
    p = Progress("charlib", 2, stream=out)
    p.part("x", "ss", True, 2.0, ("pex", "tt", "ss"))
    p.part("x", "pex", True, 1.0, ("pex", "tt", "ss"))
    assert out.getvalue() == ""         # a line only once every stage is in
    p.part("x", "tt", False, 3.0, ("pex", "tt", "ss"))
    p.summary()
    lines = out.getvalue().splitlines()
    assert lines[0] == "charlib: [1/2] x FAIL 6.0 s  pass: pex ss  fail: tt"
    assert re.fullmatch(r"charlib: 0 passed, 1 failed, 1 not run of 2 cells in \d+\.\d s; failed: x", lines[1])


def test_threads_get_whole_lines_and_quiet_prints_nothing() -> None:
    out = io.StringIO()
    p = Progress("t", 64, stream=out)
    ts = [threading.Thread(target=p.done, args=(f"c{i}", 0.5, ["drc"])) for i in range(64)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    lines = out.getvalue().splitlines()
    assert [LINE.match(x).group(2) for x in lines] == [str(i) for i in range(1, 65)]
    assert sorted(LINE.match(x).group(4) for x in lines) == sorted(f"c{i}" for i in range(64))
    quiet = io.StringIO()
    with Progress("t", 1, quiet=True, stream=quiet) as q:
        q.done("a", 1.0, failed=["x"])
    assert quiet.getvalue() == ""


def test_exception_still_summarises() -> None:
    out = io.StringIO()
    with pytest.raises(RuntimeError), Progress("t", 2, stream=out) as p:
        p.done("a", 1.0)
        raise RuntimeError("tool failed")
    assert re.fullmatch(r"t: 1 passed, 0 failed, 1 not run of 2 cells in \d+\.\d s", out.getvalue().splitlines()[-1])


def _stub_signoff(monkeypatch, tmp_path: Path):
    from nac130.signoff import flow
    monkeypatch.setattr(flow, "prepare", lambda names, out, tpl: tmp_path / "signoff.gds")

    def run_cell(name, gds, build, tpl):
        bad = name == "nac130_buf_1"
        return {"drc_magic": flow.Stage(True), "lvs": flow.Stage(not bad, int(bad), message="net mismatch"),
                "sim_tt": flow.Stage(None, message="no logic")}
    monkeypatch.setattr(flow, "run_cell", run_cell)
    monkeypatch.setattr(flow, "run_array", lambda gds, build: {"drc_magic": flow.Stage(True)})
    return flow


def test_signoff_prints_a_line_per_layout_and_quiet_silences(monkeypatch, tmp_path: Path, capsys) -> None:
    flow = _stub_signoff(monkeypatch, tmp_path)
    cells = ["nac130_inv_1", "nac130_buf_1"]
    assert flow.main(["--build", str(tmp_path), "--jobs", "2", "--report", str(tmp_path / "a.md"), *cells]) == 1
    loud = capsys.readouterr()
    err = loud.err.splitlines()
    assert err[0] == "signoff: 3 layouts to run"
    got = {LINE.match(x).group(4): x for x in err[1:4]}
    assert set(got) == {*cells, flow.ARRAY}
    assert got["nac130_inv_1"].endswith(" pass: drc_magic lvs")      # n/a stages left out
    assert " nac130_buf_1 FAIL " in got["nac130_buf_1"] and got["nac130_buf_1"].endswith("  pass: drc_magic  fail: lvs")
    m = SUMMARY.match(err[4])
    assert m and m.group(2, 3) == ("2", "1") and m.group(5) == "; failed: nac130_buf_1"
    assert len(err) == 5

    assert flow.main(["--build", str(tmp_path), "--jobs", "2", "--report", str(tmp_path / "b.md"), "--quiet",
                      *cells]) == 1
    quiet = capsys.readouterr()
    assert quiet.err == ""
    # stdout and the report say the same with and without progress (only the run's seconds may differ)
    seconds = re.compile(r"\d+\.\d+ s")
    assert seconds.sub("", quiet.out.replace("b.md", "a.md")) == seconds.sub("", loud.out)
    assert seconds.sub("", (tmp_path / "b.md").read_text()) == seconds.sub("", (tmp_path / "a.md").read_text())
    assert "signoff:" not in (tmp_path / "a.md").read_text()


def test_charlib_prints_a_line_per_cell(monkeypatch, tmp_path: Path, capsys) -> None:
    from nac130 import cells as _cells
    from nac130.charlib import CharError, run
    from nac130.spec import CellSpec
    logic = [n for n, s in _cells.ALL.items() if isinstance(s, CellSpec)]
    monkeypatch.setattr(run.netlists, "library_gds", lambda out: out)
    monkeypatch.setattr(run, "build", lambda spec, tpl: None)
    monkeypatch.setattr(run.netlists, "extracted", lambda gds, cell, work: (work / "x.spice", []))

    def one(spec, pex, build_dir, corner, tpl):
        if spec.name == "nac130_buf_1" and corner.process == "ss":
            raise CharError("nac130_buf_1 ss: ngspice: no convergence")
        return None
    monkeypatch.setattr(run, "_one", one)
    with pytest.raises(CharError):
        run.characterise_library(tmp_path / "lib", tmp_path, 2)
    err = capsys.readouterr().err.splitlines()
    assert err[0] == f"charlib: {len(logic)} cells to run"
    got = {LINE.match(x).group(4): x for x in err[1:-1]}
    assert set(got) == set(logic) and len(err) == len(logic) + 2
    assert got["nac130_inv_1"].endswith(" pass: pex tt ss")
    assert got["nac130_buf_1"].endswith("  pass: pex tt  fail: ss")
    m = SUMMARY.match(err[-1])
    assert m and m.group(2, 3) == (str(len(logic) - 1), "1")

    with pytest.raises(CharError):
        run.characterise_library(tmp_path / "lib", tmp_path, 2, quiet=True)
    assert capsys.readouterr().err == ""
