"""reports/mcml_cells.md: measured figures of every MCML cell (shipped and
draft, from the registry) after parasitic extraction, at tt and ss, judged
against the template [mcml] limits.  The measurement is the sign-off sim
stage itself (nac130.signoff.flow.sim_stage: benches + mcml_figures).

    python -m nac130.signoff.mcml_report [--jobs 2] [--out reports/mcml_cells.md] [cells...]
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nac130 import cells as _cells, template as _template
from nac130.build import write_gds
from nac130.spec import CellSpec

from . import bias_point, magic, seq_bench
from .tools import cpus, exit_unless_kit
from .flow import CORNERS, REPO, Stage, sim_stage


def mcml_cells() -> list[str]:
    """Every combinational MCML cell of the registry: shipped first, then
    drafts (clocked cells have their own bench and report, folded in)."""
    return [n for n, s in [*_cells.ALL.items(), *_cells.DRAFTS.items()]
            if isinstance(s, CellSpec) and s.family == "mcml" and not seq_bench.kind(n)]


def measure(name: str, gds: Path, build: Path, tpl) -> dict[str, Stage]:
    spec = _cells.get(name)
    work = build / name
    pex = magic.extract(gds, name, work / "pex", parasitic=True)
    if not pex.ok:
        return {c: Stage(False, 1, pex.seconds, f"parasitic extraction: {pex.message}") for c in CORNERS}
    return {c: sim_stage(spec, pex.spice, c, work, tpl) for c in CORNERS}


def _ps(v) -> str:
    return "-" if v is None else f"{v * 1e12:.0f}"


def _worst(f: dict, prefix: str, suffix: str = "", pick=max):
    vals = {k: v for k, v in f.items() if k.startswith(prefix) and k.endswith(suffix)}
    if not vals:
        return None, None
    k = pick(vals, key=vals.get)
    return vals[k], k[len(prefix):]


def _mark(ok: bool | None) -> str:
    return "-" if ok is None else "PASS" if ok else "**FAIL**"


def _true_outs(spec: CellSpec) -> tuple[list[str], list[str]]:
    pairs = [p for p in spec.pairs if p[0] in spec.outputs]
    return [t.lower() for t, _ in pairs], [c.lower() for _, c in pairs]


def _edge(f: dict, kind: str, outs: list[str], d: str):
    """Worst (largest) `kind` (tp / trf) over arcs into any of `outs` on edge d."""
    vals = [v for k, v in f.items() for o in outs
            if k.startswith(kind + "_") and k.endswith(f"_{o}_{d}")]
    return max(vals) if vals else None


def write(res: dict, areas: dict, seconds: float, jobs: int, path: Path, tpl) -> None:
    m = tpl["mcml"]
    lim = {"swing": m["swing_min"], "gain": m["gain_min"], "vsr": m["swing_ratio_min"],
           "ssr": m["slope_ratio_max"], "skew": m["skew_tolerance"]}
    L = ["# nac130 MCML cells: measured figures", "",
         "Regenerate: `make mcml-report` (runs `python -m nac130.signoff.mcml_report --jobs 2 "
         "--out reports/mcml_cells.md`).", "",
         f"Run: {len(res)} cells x {len(CORNERS)} corners, {jobs} parallel jobs on {cpus()} CPUs, "
         f"wall time **{seconds:.0f} s**.  Every MCML cell of the registry (`cells.ALL` and "
         "`cells.DRAFTS`; drafts are marked).", "",
         "Each figure is measured on the Magic parasitic extraction (`ext2spice cthresh 0`) with the "
         "kit's combined models, in the sign-off bench (`nac130.signoff.flow.sim_stage`): one ngspice run "
         "per cell and corner, fan-out of one copy of the cell (or 2 fF per output).  "
         "Bias: " + bias_point.describe() + ": " + ", ".join(
             f"{c} RFN {v[0]} V / RFP {v[1]} V" for c, v in
             ((c, bias_point.row_bias(c)) for c in ("tt", "ss"))) + "; "
         f"VDD {tpl.num('library', 'vdd')} V, {m['temperature']} C.  "
         f"Inputs swing {m['swing_target']} V below VDD with 50 ps edges.", "",
         "## Limits (src/nac130/data/nac130_template.toml [mcml]; none loosened)", "",
         "| figure | definition | limit |", "|---|---|---|",
         f"| swing | settled \\|OUT - OUTB\\|, worst over every input state | >= {lim['swing']} V "
         f"(target {m['swing_target']} V) |",
         f"| gain (thesis 3.3.1) | DC \\|d(OUT-OUTB)/d(IN-INB)\\| at the switching point (OUT-OUTB = 0); "
         "each input pair swept -swing..+swing about its mid level, the other inputs at every state "
         f"in which it moves an output; worst over inputs, states, outputs | >= {lim['gain']} |",
         f"| VSR (3.3.3) | swing / applied input swing ({m['swing_target']} V) | >= {lim['vsr']} |",
         "| tp | input pair crossing to the output's own 50 % level, per single-ended output, on the "
         "first rise and fall of each input switched alone | - |",
         "| trf | 10-90 % time of the same output edge, between its settled levels | - |",
         f"| SSR (3.3.4) | trf / tp, same output and arc, worst | <= {lim['ssr']} |",
         f"| skew | \\|tp(OUT) - tp(OUTB)\\| / mean, same arc and edge, worst | <= {lim['skew']:.0%} |",
         "| Idd | DUT current from VDD, DC operating point of every input state (min-max) | none; tail design "
         f"{m['tail_current'] * 1e6:.0f} uA per tree |",
         "", "## Summary", "",
         "tp / trf columns: worst (largest) over arcs, ps, for the true outputs (OUT) and the "
         "complements (OUTB), rising / falling.", "",
         "| cell | area um^2 | corner | swing V | VSR | gain | tp OUT r/f | tp OUTB r/f | "
         "trf OUT r/f | trf OUTB r/f | SSR | skew | Idd uA | function | verdict |",
         "|---" * 15 + "|"]
    details = []
    for n, st in res.items():
        spec = _cells.get(n)
        tag = f"{n} (draft)" if n in _cells.DRAFTS else n
        t_outs, c_outs = _true_outs(spec)
        for c in CORNERS:
            s = st[c]
            f = s.figures
            if not f:
                L.append(f"| {tag} | {areas[n]:.2f} | {c} | " + " | ".join(["-"] * 11)
                         + f" | **FAIL** | **FAIL**: {s.message} |")
                continue
            ssr, ssr_at = _worst(f, "ssr_")
            sk, sk_at = _worst(f, "skew_")
            swing, vsr, gain = f.get("swing"), f.get("swing_ratio"), f.get("gain")
            func = [p for p in s.message.split("; ") if p.startswith(("step ", "no sample"))]
            col = lambda k, o: f"{_ps(_edge(f, k, o, 'rise'))} / {_ps(_edge(f, k, o, 'fall'))}"  # noqa: E731
            L.append(
                f"| {tag} | {areas[n]:.2f} | {c} | {swing:.3f} {_mark(swing >= lim['swing'])} | "
                f"{vsr:.3f} {_mark(vsr >= lim['vsr'])} | "
                + (f"{gain:.2f} {_mark(gain >= lim['gain'])} | " if gain is not None else "- **FAIL** | ")
                + f"{col('tp', t_outs)} | {col('tp', c_outs)} | {col('trf', t_outs)} | {col('trf', c_outs)} | "
                + (f"{ssr:.2f} {_mark(ssr <= lim['ssr'])} | " if ssr is not None else "- **FAIL** | ")
                + (f"{sk:.1%} {_mark(sk <= lim['skew'])} | " if sk is not None else "- **FAIL** | ")
                + f"{f.get('idd_min', 0) * 1e6:.2f}-{f.get('idd_max', 0) * 1e6:.2f} | "
                f"{_mark(not func)} | {_mark(s.ok)} |")
            arcs = sorted(k[3:] for k in f if k.startswith("tp_"))
            details += [f"### {tag} at {c}", "",
                        f"gain worst at input_output {f.get('gain_at', '-')}; "
                        f"SSR worst at {ssr_at or '-'}; skew worst at {sk_at or '-'}.", "",
                        "| arc (input_output_edge) | tp ps | trf ps | SSR | skew |", "|---|---|---|---|---|"]
            for a in arcs:
                i = a.split("_", 1)[0]
                rest = a[len(i) + 1:]
                out, d = rest.rsplit("_", 1)
                pair = next(((t.lower(), cc.lower()) for t, cc in spec.pairs
                             if out in (t.lower(), cc.lower())), (out, out))
                skk = f.get(f"skew_{i}_{pair[0]}_{d}")
                r = f.get(f"ssr_{a}")
                details.append(f"| {a} | {_ps(f.get(f'tp_{a}'))} | {_ps(f.get(f'trf_{a}'))} | "
                               f"{'-' if r is None else f'{r:.2f}'} | {'-' if skk is None else f'{skk:.1%}'} |")
            details.append("")
    fails = [(n, c, st[c].message) for n, st in res.items() for c in CORNERS if st[c].ok is False]
    L += ["", "## Failures (every problem the bench reported)", ""]
    L += [f"- {n}{' (draft)' if n in _cells.DRAFTS else ''} {c}: {msg}" for n, c, msg in fails] or ["none"]
    L += ["", "## Per arc", ""] + details
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L).rstrip("\n") + "\n")


def fold(out: Path, parts: list[Path]) -> None:
    """Append other reports to `out`, each under its own heading one level down."""
    text = out.read_text()
    for p in parts:
        body = p.read_text().splitlines()
        text += "\n" + "\n".join(("#" + ln if ln.startswith("#") else ln) for ln in body) + "\n"
        text += f"\n(folded in from `{p.relative_to(REPO) if p.is_absolute() else p}`)\n"
    out.write_text(text)


def main(argv: list[str] | None = None) -> int:
    exit_unless_kit("mcml_report")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="default: every MCML cell, shipped and draft")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", type=Path, default=REPO / "build" / "mcml_report")
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "mcml_cells.md")
    ap.add_argument("--append", type=Path, nargs="*", default=[],
                    help="reports of the other MCML cells (sequential, converters, bias) to fold in")
    a = ap.parse_args(argv)
    for f in a.append:
        if not f.is_file():
            print(f"error: {f}: no such report (run its make target first)", file=sys.stderr)
            return 2
    names = a.cells or mcml_cells()
    for n in names:
        if n not in mcml_cells():
            print(f"error: {n!r} is not an MCML cell; known: {', '.join(mcml_cells())}", file=sys.stderr)
            return 2
    tpl = _template.default()
    build = a.build.resolve()
    t0 = time.monotonic()
    canvases = write_gds(names, build / "mcml.gds")
    areas = {n: cv.width * cv.height for n, cv in canvases.items()}
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futs = {n: pool.submit(measure, n, build / "mcml.gds", build, tpl) for n in names}
        res = {n: f.result() for n, f in futs.items()}
    seconds = time.monotonic() - t0
    for n, st in res.items():
        print(f"{n:24s} " + "  ".join(f"{c}={_mark(s.ok).strip('*')}" for c, s in st.items()))
        for c, s in st.items():
            if not s.ok:
                print(f"    {c}: {s.message}")
    write(res, areas, seconds, a.jobs, a.out, tpl)
    if a.append:
        fold(a.out, a.append)
    print(f"wrote {a.out} ({seconds:.0f} s)")
    # drafts are reported failing but do not fail the command; a shipped cell does
    return 0 if all(s.ok for n, st in res.items() if n not in _cells.DRAFTS for s in st.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
