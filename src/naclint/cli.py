"""`naclint check`: lint a cell library. Exit 0 clean, 1 findings, 2 bad input or a
check that failed on a cell (an error naming the check, the cell and the cause).
`naclint template-draft`: a starting template from a library's LEF and GDS.
`naclint --version`: the installed version."""
from __future__ import annotations

import argparse
import sys
import time
from importlib import metadata
from pathlib import Path

from . import library, report, runner, template_draft
from .checks import ALL
from .errors import CheckError, InputError


def _parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="naclint", description=__doc__)
    ap.add_argument("--version", action="version", version=f"naclint {version()}")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check", help="run the library checks")
    c.add_argument("manifest", nargs="?", type=Path, help="TOML manifest of inputs (instead of the flags)")
    c.add_argument("--gds", type=Path)
    c.add_argument("--lef", type=Path)
    c.add_argument("--techlef", type=Path, help="default: the kit's sky130_fd_sc_hd__nom.tlef")
    c.add_argument("--cdl", type=Path, nargs="+", default=[], help="netlist files or folders")
    c.add_argument("--liberty", type=Path)
    c.add_argument("--template", type=Path, help="default: src/nac130/data/nac130_template.toml")
    c.add_argument("--deck", type=Path, help="default: the kit's sky130A_mr.drc")
    c.add_argument("--magic-tech", dest="magic", type=Path, help="default: the kit's sky130A.tech")
    c.add_argument("--pairs", default=None, help="registry module:attr with per-cell .pairs "
                                                 "(default nac130.cells:ALL; 'none' to use Liberty only)")
    c.add_argument("--cells", nargs="+", help="only these cells")
    c.add_argument("--rule", action="append", default=[], metavar="KEY=VALUE",
                   help="a template number stated here instead, overriding the template "
                        "(TABLE.KEY, e.g. naclint.min_pin_access=2)")
    c.add_argument("--checks", nargs="+", choices=sorted(ALL), help="default: every check")
    c.add_argument("--no-pex", action="store_true", help="no Magic capacitance extraction (reported as not applicable)")
    c.add_argument("--workdir", type=Path, default=Path("build/naclint"))
    c.add_argument("--json", action="store_true", help="findings as JSON on stdout")
    c.add_argument("--lyrdb", type=Path, help="also write a KLayout marker database")
    c.add_argument("--stats", action="store_true", help="time per cell and per check (stderr)")
    c.add_argument("--quiet", action="store_true",
                   help="no progress lines on stderr (one per stage as it finishes, and a summary)")
    template_draft.add_parser(sub)
    return ap


def _inputs(a: argparse.Namespace) -> library.Inputs:
    if a.manifest:
        inp = library.read_manifest(a.manifest)
    else:
        inp = library.Inputs()
    for k in ("gds", "lef", "techlef", "liberty", "template", "deck", "magic"):
        v = getattr(a, k)
        if v is not None:
            setattr(inp, k, v)
    if a.cdl:
        inp.cdl = a.cdl
    if a.pairs is not None:
        inp.pairs = None if a.pairs == "none" else a.pairs
    if a.cells:
        inp.cells = a.cells
    for kv in a.rule:
        k, _, v = kv.partition("=")
        try:
            inp.rules[k] = float(v)
        except ValueError:
            raise InputError(None, f"--rule {kv}: expected KEY=NUMBER") from None
        inp.rules_source = inp.rules_source or "command line"
    return inp


def version() -> str:
    """The installed distribution's version (pyproject.toml), or why there is none."""
    try:
        return metadata.version("naclint")
    except metadata.PackageNotFoundError:
        return "(not installed: no version; pip install -e . from the repository)"


def _progress(quiet: bool):
    """A line on stderr as each stage finishes (none when quiet): a big library or cell
    takes minutes, and the user sees where."""
    def say(text: str) -> None:
        if not quiet:
            print(f"naclint: {text}", file=sys.stderr, flush=True)
    return say


def main(argv: list[str] | None = None) -> int:
    a = _parser().parse_args(argv)
    if a.cmd == "template-draft":
        return template_draft.main(a)
    errors = []
    say = _progress(a.quiet)
    t0 = time.perf_counter()
    try:
        lib, rules, notes = library.load(_inputs(a), a.checks or list(ALL))
        say(f"read: {len(lib.views)} view(s) ({', '.join(lib.views)}), {len(lib.cell_names)} cell(s), "
            f"{time.perf_counter() - t0:.1f} s")
        findings, ctx, per_check = runner.run(lib, rules, a.checks, a.workdir, {"pex": not a.no_pex},
                                              progress=lambda st: say(st.text()))
    except CheckError as e:   # every check still ran: report it all, then the errors
        findings, ctx, per_check, errors = e.findings, e.ctx, e.per_check, e.errors
    except InputError as e:
        print(f"naclint: error: {e}", file=sys.stderr)
        return 2
    except RuntimeError as e:
        print(f"naclint: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    say(f"done: {len(per_check)} check(s), {len(findings)} finding(s), {len(errors)} error(s), "
        f"{time.perf_counter() - t0:.1f} s")
    _report(a, findings, notes, ctx, per_check, errors)
    if errors:
        return 2
    return 1 if findings else 0


def _report(a: argparse.Namespace, findings, notes: list[str], ctx, per_check: dict[str, float], errors) -> None:
    """Notes, findings (text or JSON), markers, times, the summary, then one line per error."""
    lib = ctx.lib
    for n in notes + report.unchecked(ctx.not_applicable, lib.missing):
        print(f"naclint: note: {n}", file=sys.stderr)
    if a.json:
        print(report.to_json(findings, notes, ctx.not_applicable, lib.missing, errors))
    elif findings:
        print(report.text(findings))
    if a.lyrdb:
        report.lyrdb(findings, a.lyrdb, lib)
    if a.stats:
        print(report.stats(ctx.seconds, per_check), file=sys.stderr)
    if not a.json:
        incomplete = f"; {len(errors)} check error(s), those cells not fully checked" if errors else ""
        print(f"naclint: {len(findings)} finding(s) in {len(lib.cell_names)} cell(s){incomplete}", file=sys.stderr)
    for e in errors:
        print(f"naclint: error: {e}", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
