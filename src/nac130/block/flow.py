"""The routed block, end to end, and its report.

    python -m nac130.block.flow [--out build/block] [--threads 2] [--report reports/block.md] [--quiet]

netlist (nac130.block.netlist) -> OpenROAD (src/nac130/block/flow.tcl: floorplan, taps, power,
bias straps, placement, routing, SPEF) -> merged GDS (block.gds) -> Magic
DRC and the KLayout deck (in parallel) -> Magic extraction + netgen LVS
against the routed netlist over the cells' schematics -> OpenSTA at tt and ss
with the SPEF.  Exit 0 only if every check passes; results in
<out>/result.json, the report (optional) in Markdown.  A line per stage on
stderr as it finishes, and a summary (--quiet: none).
"""
from __future__ import annotations

import time

_T0 = time.monotonic()      # before the imports (PDKMaster alone takes ~10 s)

import argparse
import json
import os
import platform
import re
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nac130.charlib import CharError
from nac130 import cells as _registry, template as _template
from nac130.build import write_gds
from nac130.generate import LayoutError
from nac130.progress import Progress
from nac130.signoff import klayout_deck, magic, netgen
from nac130.signoff.tools import ToolError, cpus, exit_unless_kit, kit_dir, pdk_file

from . import gds as _gds, lvs as _lvs, netlist as _netlist
from .cells import BlockError

REPO = _template.REPO
HERE = Path(__file__).resolve().parent      # flow.tcl and sta.tcl ship beside this module
TOP = _netlist.TOP
CORNERS = ("tt", "ss")
PERIOD_NS = 5.0
UTIL = 40
UTILS = (UTIL, UTIL - 1, UTIL + 1, UTIL - 2, UTIL + 2)   # tried in turn, see run()
# the progress lines (the checks run in parallel within the "signoff" step)
STAGES = ("netlist", "library_gds", "openroad", "merge_gds", "drc_magic", "drc_klayout", "lvs",
          *(f"sta_{c}" for c in CORNERS))


def _env(out: Path, lib: Path, tpl, cells, threads: int) -> dict[str, str]:
    by = {k: [c.name for c in v] for k, v in _netlist.by_kind(cells).items()}
    fills = sorted(by.get("fill", []), key=lambda n: -_registry.ALL[n].width_sites)
    env = dict(os.environ)
    env.update({
        "TLEF": str(pdk_file("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")),
        "CELL_LEF": str(lib / "nac130.lef"),
        "LIB_TT": str(lib / "nac130_tt.lib"),
        "VERILOG": str(out / f"{TOP}.v"), "TOP": TOP, "OUT": str(out),
        "RCX": str(pdk_file("libs.tech", "openlane", "rules.openrcx.sky130A.nom.calibre")),
        "UTIL": str(UTIL), "TAP_CELL": tpl["taps"]["cell"], "FILL_CELLS": " ".join(fills),
        "SITE": tpl["site"]["name"], "BIAS_PINS": "0" if by.get("bias") else "1",
        # checkerboard taps: tap-to-tap in a row is twice this
        "TAP_DISTANCE": f"{tpl.num('taps', 'max_pitch') / 2:g}",
        "RFN_Y": f"{tpl.num('bias', 'rfn_y'):g}", "RFP_Y": f"{tpl.num('bias', 'rfp_y'):g}",
        "BLOCK_DIR": str(HERE), "THREADS": str(threads),
    })
    return env


def _run(cmd: list[str], env: dict, log: Path, cwd: Path) -> str:
    """Run a tool with `env`; its output (also in `log`).  A failure to start
    comes back as text naming the tool: callers look for their sentinel.  No
    time limit: the scripts bound their own work."""
    try:
        p = subprocess.run(cmd, env=env, cwd=cwd, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, errors="replace")
        text = p.stdout
    except OSError as e:
        text = f"{cmd[0]}: {e}\n"
    log.write_text(text)
    return text


def _grab(pattern: str, text: str, cast=str):
    m = re.search(pattern, text, re.M)
    return cast(m.group(1)) if m else None


def run(out: Path, threads: int, lib: Path = REPO / "lib", quiet: bool = False) -> dict:
    """Run every step; return the results (also written to out/result.json).
    A progress line per stage on stderr as it finishes (none with `quiet`)."""
    t0 = time.monotonic()
    kit_dir()       # a wrong PDK stops here, before any step
    with Progress("block", len(STAGES), "stages", quiet) as prog:
        return _steps(out, threads, lib, prog, t0)


def _steps(out: Path, threads: int, lib: Path, prog: Progress, t0: float) -> dict:
    tpl = _template.default()
    out.mkdir(parents=True, exist_ok=True)
    res: dict = {"ok": False, "steps": {}, "threads": threads}
    steps = res["steps"]

    def timed(name, fn, line=True):
        s = time.monotonic()
        v = fn()
        steps[name] = round(time.monotonic() - s, 1)
        if line:
            prog.done(name, steps[name])        # an exception stops the flow: it prints as an error
        return v

    def judged(name, fn, *args, ok=lambda v: v["ok"]):
        """A check in a pool worker: its line as it finishes."""
        s = time.monotonic()
        v = fn(*args)
        prog.done(name, time.monotonic() - s, ok=ok(v))
        return v

    liberty = lib / "nac130_tt.lib"
    b = timed("netlist", lambda: _netlist.build(liberty))
    (out / f"{TOP}.v").write_text(_netlist.verilog(b))
    res["fallbacks"] = b.fallbacks()
    lib_gds = out / "nac130.gds"
    timed("library_gds", lambda: write_gds(list(_registry.ALL), lib_gds))

    env = _env(out, lib, tpl, b.cells, threads)

    def openroad():
        # the core width follows the utilisation; a width that puts a met4
        # supply strap on an end-cap bias column is refused by flow.tcl right
        # after pdngen (before placement), so the next utilisation is tried
        for util in UTILS:
            env["UTIL"] = str(util)
            res["util_target"] = util
            text = _run(["openroad", "-exit", "-no_init", str(HERE / "flow.tcl")],
                        env, out / "openroad.log", out)
            if "over an end-cap bias column" not in text:
                break
        return text
    text = timed("openroad", openroad, line=False)
    done = "BLOCK_DONE" in text
    if not done:
        prog.done("openroad", steps["openroad"], failed=["run"])
        err = _grab(r"^(\[ERROR.*|BLOCK_ERROR.*|Error:.*|openroad: .*)$", text) or "no BLOCK_DONE"
        res["error"] = f"OpenROAD failed: {err} (log {out / 'openroad.log'})"
        return _finish(res, out, t0)
    res["route_violations"] = _grab(r"^BLOCK_DRT_VIOLATIONS (\d+)", text, int)
    res["die_um"] = [float(v) for v in _grab(r"^BLOCK_DIE (.*)$", text).split()]
    res["core_um"] = [float(v) for v in _grab(r"^BLOCK_CORE (.*)$", text).split()]
    res["cell_area_um2"] = _grab(r"^Design area (\S+) u", text, float)
    res["utilisation_pct"] = _grab(r"^Design area \S+ u\S+ (\d+)% utilization", text, int)

    def_file = out / f"{TOP}.def"
    comps = _gds.components(def_file)
    counts = Counter(m for m, *_ in comps)
    res["cells"] = {n: counts.get(n, 0) for n in _registry.ALL}
    res["cells_missing"] = [n for n, c in res["cells"].items() if c < 1]
    verdict = {"run": done, "routing": res["route_violations"] == 0, "cells": not res["cells_missing"]}
    prog.done("openroad", steps["openroad"], [k for k, v in verdict.items() if v],
              [k for k, v in verdict.items() if not v])

    gds = timed("merge_gds", lambda: _gds.merge(
        def_file, [Path(env["TLEF"]), Path(env["CELL_LEF"])], lib_gds, TOP, out / f"{TOP}.gds"))
    work = out / "signoff"

    def checks():
        # one folder per concurrent step
        with ThreadPoolExecutor(max_workers=2) as ex:
            fm = ex.submit(judged, "drc_magic", magic.drc, gds, TOP, work / "drc_magic", ok=lambda r: r.ok)
            fk = ex.submit(judged, "drc_klayout", klayout_deck.run_deck, gds, TOP, work / "drc_klayout", 1,
                           ok=lambda r: r.ok)
            fe = ex.submit(judged, "lvs", lvs_step, gds, out, work / "lvs")
            fs = {c: ex.submit(judged, f"sta_{c}", sta_step, c, out, lib) for c in CORNERS}
            return fm.result(), fk.result(), fe.result(), {c: f.result() for c, f in fs.items()}

    m, k, lv, sta = timed("signoff", checks, line=False)
    res["drc_magic"] = {"ok": m.ok, "errors": m.errors, "message": m.message, "rules": m.details}
    res["drc_klayout"] = {"ok": k.ok, "errors": k.errors, "message": k.message, "rules": k.details}
    res["lvs"] = lv
    res["sta"] = sta
    res["ok"] = bool(
        res["route_violations"] == 0 and not res["cells_missing"] and m.ok and k.ok and lv["ok"]
        and all(s["ok"] for s in sta.values()))
    return _finish(res, out, t0)


def lvs_step(gds: Path, out: Path, work: Path) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    try:
        ref = _lvs.spice(out / f"{TOP}_pwr.v", REPO / "cells" / "schematics", work / f"{TOP}_ref.spice")
    except (_lvs.LvsInputError, ValueError, OSError) as e:
        return {"ok": False, "message": str(e)}
    ex = magic.extract(gds, TOP, work, parasitic=False)
    if not ex.ok:
        return {"ok": False, "message": f"extraction: {ex.message}"}
    r = netgen.lvs(ex.spice, TOP, ref, TOP, work)
    return {"ok": r.ok, "message": r.message, "report": str(r.report)}


def sta_step(corner: str, out: Path, lib: Path) -> dict:
    env = dict(os.environ, LIB=str(lib / f"nac130_{corner}.lib"),
               VERILOG=str(out / f"{TOP}_routed.v"), SPEF=str(out / f"{TOP}.spef"),
               TOP=TOP, PERIOD=f"{PERIOD_NS:g}")
    log = out / f"sta_{corner}.log"
    text = _run(["sta", "-exit", str(HERE / "sta.tcl")], env, log, out)
    wns = _grab(r"^STA_WNS (\S+)", text, float)
    whs = _grab(r"^STA_WHS (\S+)", text, float)
    if "STA_DONE" not in text or wns is None:
        return {"ok": False, "message": f"sta did not finish (log {log})"}
    reg = text.split("STA_REGISTER_PATH", 1)[1] if "STA_REGISTER_PATH" in text else None
    return {"ok": True, "wns_ns": wns, "whs_ns": whs, **_max_path(text),
            "register_path": _max_path(reg) if reg else None, "unannotated": _unannotated(text)}


def _max_path(text: str) -> dict:
    """Start, end, arrival and cells of the first max path OpenSTA reports in `text`."""
    path = text.split("Path Type: max", 1)[1].split("slack", 1)[0] if "Path Type: max" in text else ""
    stages = re.findall(r"^\s.*?(\S+)/\S+ \((\S+)\)\s*$", path, re.M)
    return {"start": _grab(r"^Startpoint: (\S+)", text), "end": _grab(r"^Endpoint: (\S+)", text),
            "arrival_ns": _grab(r"^\s+(\S+)\s+data arrival time", path, float),
            "path_cells": [c for i, (_, c) in enumerate(stages) if i % 2 == 1]}


def _unannotated(text: str) -> list[str]:
    """Drivers without SPEF parasitics (supply ports and unloaded outputs expected)."""
    m = re.search(r"Found \d+ unannotated drivers\.\n((?: \S+\n)*)", text)
    return m.group(1).split() if m else ["?"]


def _finish(res: dict, out: Path, t0: float) -> dict:
    res["seconds"] = round(time.monotonic() - t0, 1)
    res["seconds_with_imports"] = round(time.monotonic() - _T0, 1)
    (out / "result.json").write_text(json.dumps(res, indent=1))
    return res


def report(res: dict) -> str:
    cpu = (f"OpenROAD {res['threads']} threads, at most 2 jobs, {cpus()} "
           f"CPUs available ({platform.machine()})")
    lines = ["# nac130 block (issue 7)", "",
             "Regenerate: `make block` (runs `python -m nac130.block.flow --report reports/block.md`).", "",
             f"A 4-bit ALU (`{TOP}`, `src/nac130/block/netlist.py`): carry-select adder, XOR/AND/OR, "
             "result select by `op`, parity; placed and routed by plain OpenROAD "
             "(`src/nac130/block/flow.tcl`) on the library's own site, taps and fill; RFN/RFP met2 tracks "
             "joined by abutment in each row and strapped on met3 at the row ends.", ""]
    if res.get("error"):
        return "\n".join(lines + [f"**FAILED:** {res['error']}", ""])
    d, c = res["die_um"], res["core_um"]
    lines += [f"Result: **{'pass' if res['ok'] else 'FAIL'}**; wall time **{res['seconds_with_imports']} s** "
              f"with Python imports ({cpu}); steps: " + ", ".join(f"{k} {v} s" for k, v in res["steps"].items()) + ".", "",
              f"- Die {d[0]:.2f} x {d[1]:.2f} um = {d[0] * d[1]:.0f} um^2; core {c[0]:.2f} x "
              f"{c[1]:.2f} um; cell area {res['cell_area_um2']} um^2, utilisation "
              f"{res['utilisation_pct']}% (OpenROAD `report_design_area`; floorplan target "
              f"{res.get('util_target')}%, the first of {list(UTILS)} whose core keeps the met4 "
              "supply straps off the end-cap bias columns).",
              f"- Detailed routing violations: {res['route_violations']}.",
              f"- Magic drc(full): {res['drc_magic']['message']}; KLayout sky130A_mr.drc "
              f"(feol, beol, offgrid): {res['drc_klayout']['message']}.",
              f"- LVS (Magic extraction vs write_verilog -include_pwr_gnd over "
              f"cells/schematics, netgen): {res['lvs']['message']}.", ""]
    lines += ["| corner | worst setup slack (ns) | worst hold slack (ns) | critical path | "
              "longest path into a flip-flop |", "|---|---|---|---|---|"]

    def path(p):
        return f"{p['start']} -> {p['end']}, {p['arrival_ns']:.3f} ns through {len(p['path_cells'])} cells" \
            if p else "(no flip-flops)"
    for corner, s in res["sta"].items():
        if not s["ok"]:
            lines.append(f"| {corner} | FAIL: {s['message']} | | | |")
            continue
        lines.append(f"| {corner} | {s['wns_ns']:.3f} | {s['whs_ns']:.3f} | {path(s)} | "
                     f"{path(s['register_path'])} |")
    lines += ["", f"OpenSTA with `lib/nac130_<corner>.lib` and the SPEF of OpenRCX (kit rules "
              f"`rules.openrcx.sky130A.nom.calibre`); inputs and outputs against a "
              f"{PERIOD_NS:g} ns clock (virtual when the block has no registers), 0.1 ns input "
              "slew, 5 fF output load.", "",
              "| row cell | instances |", "|---|---|"]
    lines += [f"| {n} | {k} |" for n, k in res["cells"].items()]
    if res["cells_missing"]:
        lines += ["", f"**Unused row cells:** {', '.join(res['cells_missing'])}"]
    if res.get("fallbacks"):
        lines += ["", "Functions built from other cells because the library has no cell for them "
                  "yet: " + "; ".join(res["fallbacks"]) + "."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    exit_unless_kit("nac130.block.flow")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=REPO / "build" / "block")
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--report", type=Path)
    ap.add_argument("--lib", type=Path, default=REPO / "lib",
                    help="folder with nac130.lef and nac130_{tt,ss}.lib")
    ap.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    a = ap.parse_args(argv)
    try:
        res = run(a.out.resolve(), a.threads, a.lib.resolve(), a.quiet)
    except (BlockError, CharError, LayoutError, ToolError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(report(res))
    print(json.dumps({k: v for k, v in res.items() if k not in ("cells",)}, indent=1))
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
