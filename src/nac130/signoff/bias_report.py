"""reports/mcml_bias.md: the converters and bias cells through every sign-off
stage, converter delays and bias accuracy tables (issue 4).

    python -m nac130.signoff.bias_report [--jobs N] [--out reports/mcml_bias.md]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from nac130 import cells as _cells, template as _template

from . import bias_bench, flow, magic, ngspice
from .report import write_with_failures
from .tools import exit_unless_kit

CONVERTERS = ("nac130_mcml_c2m_1", "nac130_mcml_m2c_1")
BIAS = ("nac130_mcml_rfn_1", "nac130_mcml_rfp_1")
SWEEP_UA = (5, 8, 10, 12, 14, 16, 18, 20)
LOADS_F = (20e-15, 40e-15, 100e-15, 1e-12)    # extra C on RFP in the loop-stability runs


def _verdict(s) -> str:
    return "-" if s is None else "n/a" if s.ok is None else "pass" if s.ok else f"**FAIL** ({s.errors})"


def _row_cells(build: Path, need: list[str]) -> dict:
    pex = build / "nac130_mcml_rfp_1" / "pex"
    cells = {}
    for n in need:
        sp = pex / n / f"{n}_pex.spice"
        cells[n] = (str(sp), magic.subckt_ports(sp, n), list(_cells.get(n).inputs), list(_cells.get(n).pairs))
    return cells


def _stability(build: Path, tpl) -> dict:
    """RFP peak-to-peak (V) before the VREF step and at the end, per corner and RFP load."""
    m = tpl["mcml"]
    cells = _row_cells(build, ["nac130_mcml_rfn_1", "nac130_mcml_rfp_1", bias_bench.GATE])
    out = {}
    for c in flow.BIAS_CORNERS:
        for cl in LOADS_F:
            text, expect = bias_bench.step_deck(c, cells, cl, m["tail_current"], tpl.num("library", "vdd"),
                                                m["swing_target"], m["temperature"])
            r = ngspice.run(text, build / "step" / f"{c}_{cl * 1e15:.0f}f", "step", expect=expect)
            if not r.ok:
                raise RuntimeError(f"step at {c}, {cl}: {r.message}")
            out[(c, cl)] = (r.measures["pp_pre"], r.measures["pp_end"])
    return out


def _sweep(build: Path, tpl) -> dict:
    """RFP / swing / tail ratio over IREF at nominal VDD: where the gates' loads run out."""
    m = tpl["mcml"]
    cells = _row_cells(build, ["nac130_mcml_rfn_1", "nac130_mcml_rfp_1", bias_bench.GATE])
    pts = [bias_bench.Point(tpl.num("library", "vdd"), i * 1e-6) for i in SWEEP_UA]
    out = {}
    for c in flow.BIAS_CORNERS:
        text, expect = bias_bench.row_deck(c, cells, pts, m["swing_target"], m["temperature"],
                                           [bias_bench.GATE])
        r = ngspice.run(text, build / "sweep" / c, "sweep", expect=expect)
        if not r.ok:
            raise RuntimeError(f"sweep at {c}: {r.message}")
        out[c] = {p.iref: (r.measures[f"rfp_{p.tag}"], r.measures[f"swing_01_{p.tag}"],
                           r.measures[f"itail_01_{p.tag}"] / p.iref) for p in pts}
    return out


def write(res: dict, seconds: float, sweep: dict, stab: dict, path: Path, tpl) -> None:
    m, b = tpl["mcml"], tpl["bias_cells"]
    keys = ("drc_magic", "drc_klayout", "lvs", "sim_tt", "sim_ss", "dc_ff")
    L = ["# nac130 MCML converters and bias cells (issue 4)", "",
         "Regenerate: `make mcml-bias` (`python -m nac130.signoff.bias_report`). "
         f"Sign-off of these four cells took {seconds} s.", "",
         "Each cell: Magic `drc(full)` and the KLayout deck between tap cells and in the full "
         "abutment array (`nac130__array`, every row cell incl. these), Magic extraction vs the "
         "hand-written `cells/schematics/` in netgen. Converters: extracted transient chain at tt "
         "and ss against their Verilog models; bias cells: extracted DC benches at tt, ss and ff "
         "(columns sim_tt / sim_ss / dc_ff).", "",
         "| cell | " + " | ".join(keys) + " |", "|---" * (len(keys) + 1) + "|"]
    for n in (*CONVERTERS, *BIAS, flow.ARRAY):
        st = res.get(n, {})
        L.append(f"| {n} | " + " | ".join(_verdict(st.get(k)) for k in keys) + " |")
    where = {n: "ALL (shipped)" if n in _cells.ALL else "DRAFTS" for n in (*CONVERTERS, *BIAS)}
    L += ["", "Registry: " + ", ".join(f"{n} in {w}" for n, w in where.items()) + ".", ""]
    L += ["## Converter delays (extracted)", "",
          "Chain `nac130_inv_1 -> c2m -> nac130_mcml_buf_1 -> m2c -> nac130_inv_1 -> 2 fF`, every cell "
          f"parasitic-extracted, bias from the bias cells' DC point, VDD "
          f"{tpl.num('library', 'vdd')} V. c2m: input 50 % to output-pair crossing; m2c: input-pair "
          "crossing to output 50 %. Rise/fall name the output edge.", "",
          "| cell | corner | tp rise (ps) | tp fall (ps) | min c2m swing (V) |", "|---|---|---|---|---|"]
    for n in CONVERTERS:
        for c in flow.CORNERS:
            s = res[n][f"sim_{c}"]
            f = s.figures
            sw = [v for k, v in f.items() if k.startswith("swing_")]
            L.append(f"| {n} | {c} | {f.get('tp_rise', 0) * 1e12:.0f} | {f.get('tp_fall', 0) * 1e12:.0f} | "
                     f"{min(sw):.3f} |" if sw else
                     f"| {n} | {c} | {f.get('tp_rise', 0) * 1e12:.0f} | {f.get('tp_fall', 0) * 1e12:.0f} | - |")
    L += ["", "## RFN mirror: tail current of nac130_mcml_buf_1 / IREF", "",
          f"IREF into `nac130_mcml_rfn_1`, RFP from `nac130_mcml_rfp_1` (VREF = VDD - {m['swing_target']} V) "
          f"as in a row; buffer in both input states (worst shown). Limit: within {b['match_tol']:.0%} "
          f"(thesis current matching ratio) at tt, ss, ff, VDD {b['supply_min']}-{b['supply_max']} V "
          f"(stated: nominal +/- 10 %), IREF {', '.join(f'{i * 1e6:.0f}' for i in b['iref'])} uA.", "",
          "| corner | VDD (V) | " + " | ".join(f"{i * 1e6:.0f} uA" for i in b["iref"]) + " |",
          "|---|---|" + "---|" * len(b["iref"])]
    rfn = res["nac130_mcml_rfn_1"]
    for c in flow.BIAS_CORNERS:
        f = rfn[f"sim_{c}" if c in flow.CORNERS else f"dc_{c}"].figures
        for v in (b["supply_min"], tpl.num("library", "vdd"), b["supply_max"]):
            cells = []
            for i in b["iref"]:
                t = bias_bench.Point(v, i).tag
                rs = [f[k] for k in (f"ratio1_{t}", f"ratio0_{t}") if k in f]
                w = max(rs, key=lambda r: abs(r - 1)) if rs else None
                cells.append("-" if w is None else f"{w:.3f}" + ("" if abs(w - 1) <= b["match_tol"] else " **x**"))
            L.append(f"| {c} | {v} | " + " | ".join(cells) + " |")
    gates = [g for g in bias_bench.SWING_GATES if g in _cells.ALL]
    L += ["", "## RFP replica bias: output swing (V) of gates biased by it", "",
          f"Target {m['swing_target']} V, band +/- {b['swing_band']:.0%} "
          f"({m['swing_target'] * (1 - b['swing_band']):.2f}-{m['swing_target'] * (1 + b['swing_band']):.2f} V), "
          "judged on every gate shown, both input states (worst shown); the replica models the "
          "three-level XOR3 path, so shallower gates swing a little more (thesis 5.3e); "
          f"VDD {tpl.num('library', 'vdd')} V, VREF pin = VDD - {m['swing_target']} V, RFN from the RFN cell.", "",
          "| corner | IREF (uA) | RFP (V) | " + " | ".join(g.replace("nac130_mcml_", "") for g in gates) + " |",
          "|---|---|---|" + "---|" * len(gates)]
    rfp = res["nac130_mcml_rfp_1"]
    for c in flow.BIAS_CORNERS:
        f = rfp[f"sim_{c}" if c in flow.CORNERS else f"dc_{c}"].figures
        for i in b["iref"]:
            t = bias_bench.Point(tpl.num("library", "vdd"), i).tag
            row = []
            for g in gates:
                lo, hi = f.get(f"swing_{g}_{t}"), f.get(f"swingmax_{g}_{t}")
                if lo is None:
                    row.append("-")
                    continue
                w = max((lo, hi), key=lambda s: abs(s / m["swing_target"] - 1))
                bad = abs(w / m["swing_target"] - 1) > b["swing_band"]
                row.append(f"{w:.3f}" + (" **x**" if bad else ""))
            L.append(f"| {c} | {i * 1e6:.0f} | {f.get(f'rfp_{t}', float('nan')):.3f} | " + " | ".join(row) + " |")
    L += ["", "## Where the gates' loads run out (nominal VDD, buffer with A high)", "",
          "RFP cannot go below 0 V (single supply, thesis 5.3). Once it reaches 0 V the library's "
          "0.79/1.0 um load pfets cannot drop the target swing at the tail current, the swing grows "
          "and the buffer's tail loses headroom.", "",
          "| IREF (uA) | " + " | ".join(f"{c}: RFP / swing / tail ratio" for c in sweep) + " |",
          "|---|" + "---|" * len(sweep)]
    for i in SWEEP_UA:
        L.append(f"| {i} | " + " | ".join(
            "{:.3f} / {:.3f} / {:.3f}".format(*sweep[c][i * 1e-6]) for c in sweep) + " |")
    L += ["", "## RFP loop stability (transient, extracted)", "",
          f"Power-up, then VREF stepped +20 mV at 3 us; {m['tail_current'] * 1e6:.0f} uA, one buffer plus C "
          "on RFP. RFP peak-to-peak (mV) over 2.5-3 us / 5.5-6 us: ~0 = settled, else it oscillates. "
          "The two-stage loop has RFP as its dominant pole, so it needs the row's load on RFP: each "
          "gate's two 0.79/1.0 um load gates add ~15 fF. Not a sign-off stage; stated condition: "
          "at least 100 fF on the RFP track besides the cell.", "",
          "| corner | " + " | ".join(f"{cl * 1e15:.0f} fF" for cl in LOADS_F) + " |",
          "|---|" + "---|" * len(LOADS_F)]
    for c in flow.BIAS_CORNERS:
        L.append(f"| {c} | " + " | ".join("{:.1f} / {:.1f}".format(*(v * 1e3 for v in stab[(c, cl)]))
                                           for cl in LOADS_F) + " |")
    write_with_failures(L, res, path)


def main(argv: list[str] | None = None) -> int:
    exit_unless_kit("bias_report")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", type=Path, default=flow.REPO / "build" / "mcml_bias")
    ap.add_argument("--out", type=Path, default=flow.REPO / "reports" / "mcml_bias.md")
    a = ap.parse_args(argv)
    tpl = _template.default()
    build = a.build.resolve()
    out = flow.signoff([*CONVERTERS, *BIAS], build, a.jobs)
    try:
        sweep, stab = _sweep(build, tpl), _stability(build, tpl)
    except (RuntimeError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    write(out["results"], out["seconds"], sweep, stab, a.out, tpl)
    bad = [n for n, st in out["results"].items() if not flow.passed(st)]
    print(f"wrote {a.out}; failing: {', '.join(bad) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
