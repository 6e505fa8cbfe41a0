"""Which rows of the brief (tech/brief.toml) the code builds, read from the
code's own registries, and the audit of the unmet list against them.

A row is built when the code claims it:
- a cell: a shipped cell of `nac130.cells.ALL` whose spec names the row
  (`brief`); drafts claim nothing;
- a naclint check: a module of `naclint.checks.ALL` (or the readers and the
  marker database) whose `BRIEF` names it;
- a corner: a corner the sign-off runs (`nac130.signoff.flow.CORNERS`) whose Liberty
  corner (`nac130.charlib.config.CORNERS`) carries the row's name;
- a figure: an id the judges note (`nac130.signoff.figures.FIGURES`);
- a stage, view, fault or study: the code that does it and the test that runs
  it in CI (`RUNS`), both present; a study also needs its report.

    python -m nac130.signoff.brief        # the audit: exit 1 with one line per problem
"""
from __future__ import annotations

import ast
import importlib
import sys
from collections import defaultdict
from pathlib import Path

from . import unmet as _unmet
from .figures import FIGURES

REPO = _unmet.REPO
LIB_SIGNOFF = "tests/test_library_signoff.py::test_every_cell_passes_every_stage"

# id -> (the code that does it, "module:attr"; the test that runs it in CI, "file::name")
RUNS: dict[str, tuple[str, str]] = {
    "view.template": ("nac130.template:default", "tests/test_template.py::test_numbers_of_the_12_track_template"),
    "view.lef": ("nac130.lef:library", "tests/test_views.py::test_lef_has_every_cell_and_the_site"),
    "view.verilog": ("nac130.verilog:library", "tests/test_views.py::test_verilog_regenerates"),
    "stage.rebuild": ("nac130.signoff.flow:prepare", LIB_SIGNOFF),
    "stage.drc_magic": ("nac130.signoff.magic:drc", LIB_SIGNOFF),
    "stage.drc_klayout": ("nac130.signoff.klayout_deck:run_deck", LIB_SIGNOFF),
    "stage.lvs": ("nac130.signoff.flow:lvs_stage", LIB_SIGNOFF),
    "stage.sim_extracted": ("nac130.signoff.flow:sim_stage", LIB_SIGNOFF),
    "stage.bias_dc": ("nac130.signoff.flow:bias_stages", "tests/test_bias_cells.py::test_bias_cells_at_every_point"),
    "stage.sta_reads": ("nac130.charlib.stanet:netlist", "tests/test_views.py::test_opensta_reads_liberty_cleanly_and_times"),
    "stage.block": ("nac130.block.flow:run", "tests/test_block.py::test_block_places_routes_and_signs_off"),
    "stage.views_regen": ("nac130.charlib.run:characterise_library",
                          "tests/test_views.py::test_liberty_regenerates_within_tolerance"),
    "stage.arc_resim": ("nac130.charlib.libparse:lookup", "tests/test_views.py::test_independent_bench_matches_table"),
    "stage.kit_xor": ("nac130.signoff.kit_xor:copies", "tests/test_kit_xor.py::test_planted_copy_is_caught"),
    "fault.bias_shift": ("naclint.damage:bias_shift",
                         "tests/test_naclint_checks.py::test_bias_shift_is_one_edge_finding"),
    "fault.mux2_select_swap": ("naclint.damage:swap_labels",
                               "tests/test_naclint_checks.py::test_mux2_select_pair_swapped_flagged_by_views"),
    "fault.xor2_extra_metal": ("naclint.damage:extra_metal", "tests/test_naclint_checks.py::"
                               "test_xor2_extra_metal_on_one_output_flagged_by_differential"),
    "fault.nwell_edge": ("naclint.damage:nwell_edge",
                         "tests/test_naclint_checks.py::test_nwell_pulled_in_is_one_finding"),
    "fault.pin_offgrid": ("naclint.damage:pin_offgrid",
                          "tests/test_naclint_checks.py::test_pin_off_grid_flagged_by_offgrid"),
    "fault.spacing_cut": ("nac130.signoff.damage:spacing_cut", "tests/test_damage.py::"
                          "test_no_damaged_copy_passes_and_the_expected_stage_catches_it"),
    "fault.contact_removed": ("nac130.signoff.damage:remove_contact", "tests/test_damage.py::"
                              "test_no_damaged_copy_passes_and_the_expected_stage_catches_it"),
    "fault.inputs_swapped_or_node_cut": ("nac130.signoff.damage:cut_node", "tests/test_damage.py::"
                                         "test_no_damaged_copy_passes_and_the_expected_stage_catches_it"),
    "fault.lef_pin_moved": ("nac130.signoff.damage:move_lef_pin", "tests/test_damage.py::"
                            "test_no_damaged_copy_passes_and_the_expected_stage_catches_it"),
    "fault.liberty_halved": ("nac130.signoff.damage:halve_delay",
                             "tests/test_views.py::test_regeneration_check_catches_a_halved_delay"),
    "study.hd_lint": ("naclint.hd_report:main", "tests/test_naclint_hd.py::test_review_fixes_hold"),
}
REPORTS = {"study.hd_lint": "reports/hd_lint.md"}       # a study is built with its report


def _code_exists(target: str) -> bool:
    mod, _, attr = target.partition(":")
    try:
        return hasattr(importlib.import_module(mod), attr)
    except ImportError:
        return False


def _test_exists(node: str) -> bool:
    path, _, name = node.partition("::")
    f = REPO / path
    if not f.is_file():
        return False
    tree = ast.parse(f.read_text(), str(f))
    return any(isinstance(n, ast.FunctionDef) and n.name == name for n in tree.body)


def claims(cells=None, checks=None) -> dict[str, list[str]]:
    """Brief id -> what in the code builds it.  `cells` / `checks` default to
    the registries (tests pass altered copies)."""
    from nac130.charlib.config import CORNERS as LIB_CORNERS
    from nac130 import cells as _cells
    from naclint import readers, report
    from naclint.checks import ALL as CHECKS
    from . import flow

    out: dict[str, list[str]] = defaultdict(list)
    for name, spec in (_cells.ALL if cells is None else cells).items():
        if spec.brief:
            out[spec.brief].append(f"cell {name}")
    for cid, mod in (CHECKS if checks is None else checks).items():
        for b in getattr(mod, "BRIEF", ()):
            out[b].append(f"naclint check {cid}")
    for mod in (readers, report):
        for b in getattr(mod, "BRIEF", ()):
            out[b].append(mod.__name__)
    for key in flow.CORNERS:
        if key in LIB_CORNERS:
            out[f"corner.{LIB_CORNERS[key].name}"].append(f"sign-off and Liberty corner {key}")
    for f in FIGURES:
        out[f].append("nac130.signoff.figures")
    for b, (code, test) in RUNS.items():
        if _code_exists(code) and _test_exists(test) and (b not in REPORTS or (REPO / REPORTS[b]).is_file()):
            out[b].append(f"{code} ({test})")
    return dict(out)


def audit(rows: list[_unmet.Row], brief: dict[str, dict], built: dict[str, list[str]]) -> list[str]:
    """Every brief row is built or listed; a listed row that is built says
    why it is still unmet (failing points, or the unmet rows it needs)."""
    listed = {r.id: r for r in rows}
    problems = []
    for bid in brief:
        if bid not in built and bid not in listed:
            problems.append(f"{bid}: neither built nor in {_unmet.UNMET.name}: build it or list it")
    for r in rows:
        if r.id in built and not (r.points or r.needs):
            problems.append(f"{r.id}: listed but built ({'; '.join(built[r.id])}) and nothing unmet is given: "
                            f"remove the row, or give its failing points or the rows it needs")
        for n in r.needs:
            if n not in listed:
                problems.append(f"{r.id}: needs {n}, which is built and met now: remove it from needs")
        if r.test and not _test_exists(r.test):
            problems.append(f"{r.id}: its test {r.test} does not exist")
    for b in built:
        if b.startswith(("cell.", "check.", "stage.", "view.", "fault.", "study.")) and b not in brief:
            problems.append(f"{b}: claimed by the code ({'; '.join(built[b])}) but no row of {_unmet.BRIEF.name}")
    return problems


def main(argv: list[str] | None = None) -> int:
    try:
        problems = audit(_unmet.load(), _unmet.brief_rows(), claims())
    except _unmet.UnmetError as e:
        print(f"brief: error: {e}", file=sys.stderr)
        return 2
    for p in problems:
        print(f"brief: {p}", file=sys.stderr)
    print(f"brief: {len(problems)} problem(s)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
