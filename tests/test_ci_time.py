"""The CI timing command times on exactly the two CPUs the budget is stated for: it
refuses, in one line and before cloning, a CPU list naming any other count."""
from __future__ import annotations

from nac130.signoff import ci_time


def test_cpu_list_reads_taskset_lists():
    assert ci_time.cpu_list("0,1") == [0, 1]
    assert ci_time.cpu_list("2-3") == [2, 3]
    assert ci_time.cpu_list("0") == [0]


def test_one_cpu_or_three_is_refused(tmp_path, capsys):
    for spec in ("0", "0-2", "x"):
        assert ci_time.main(["--cpus", spec, "--work", str(tmp_path / "w"),
                             "--out", str(tmp_path / "ci.md")]) == 2
        err = capsys.readouterr().err
        assert err.count("\n") == 1 and "budget is for 2" in err
    assert not (tmp_path / "w").exists() and not (tmp_path / "ci.md").exists()
