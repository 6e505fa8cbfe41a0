"""reports/signoff.md from a sign-off run."""
from __future__ import annotations

import platform
from pathlib import Path

from . import bias_point
from .tools import cpus

STAGES = ("drc_magic", "drc_klayout", "lvs", "sim_tt", "sim_ss")


def _cell(s) -> str:
    if s is None:
        return "-"
    if s.ok is None:
        return "n/a"
    return ("pass" if s.ok else f"**FAIL** ({s.errors})") + f" {s.seconds:.1f}s"


def _ps(v) -> str:
    return f"{v * 1e12:.0f}" if v is not None else "-"


def write_report(out: dict, path: Path, drafts: bool = False) -> None:
    from nac130 import template as _template
    tpl = _template.default()
    m = tpl["mcml"]
    res = out["results"]
    L = ["# nac130 sign-off", "",
         ("Regenerate: `make drafts` (runs `python -m nac130.signoff.flow --drafts --report reports/drafts.md`)."
          if drafts else
          "Regenerate: `make signoff-report` (runs `python -m nac130.signoff.flow --report reports/signoff.md`)."), "",
         f"Run: {len(res)} layouts, {out['jobs']} parallel jobs on {cpus()} CPUs "
         f"({platform.machine()}), wall time **{out['seconds']} s**.", "",
         "Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows "
         "of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and "
         f"rotated order) with tap cells in aligned columns <= {tpl.num('taps', 'max_pitch')} um apart. "
         "Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen "
         "(device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction "
         "(`ext2spice cthresh 0`), the kit's combined models, "
         "every input combination in Gray-code order plus each input switched alone both ways, "
         "fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.", "",
         "Bias: " + bias_point.describe() + " (the bias cells' own tests: reports/mcml_bias.md). "
         f"VDD {tpl.num('library', 'vdd')} V, {m['temperature']} C at tt and ss. MCML input swing "
         f"{m['swing_target']} V; limits: swing >= {m['swing_min']} V, "
         f"|tp(OUT) - tp(OUTB)| / mean <= {m['skew_tolerance']:.0%} on each single-input arc.", "",
         "| layout | " + " | ".join(STAGES) + " |", "|---" * (len(STAGES) + 1) + "|"]
    for n, st in res.items():
        L.append(f"| {n} | " + " | ".join(_cell(st.get(s)) for s in STAGES) + " |")
    mc = [(n, st) for n, st in res.items() if st.get("sim_tt") and st["sim_tt"].figures.get("swing") is not None]
    if mc:
        L += ["", "## MCML figures (extracted, every single-input arc)", "",
              "tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean "
              "on the same input arc, worst over arcs and edges.", "",
              "| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |",
              "|---|---|---|---|---|---|"]
        for n, st in mc:
            for c in ("tt", "ss"):
                f = st[f"sim_{c}"].figures
                tps = [v for k, v in f.items() if k.startswith("tp_")]
                sk = {k[5:]: v for k, v in f.items() if k.startswith("skew_")}
                worst = max(sk, key=sk.get) if sk else None
                L.append(f"| {n} | {c} | {f.get('swing', 0):.3f} | "
                         f"{_ps(min(tps) if tps else None)} / {_ps(max(tps) if tps else None)} | "
                         f"{sk[worst]:.1%} | {worst} |" if worst else f"| {n} | {c} | - | - | - | - |")
    write_with_failures(L, res, path)


def write_with_failures(L: list[str], res: dict, path: Path) -> None:
    """Write a report's lines to `path`, ending with its Failures section: every
    stage of every cell in `res` (cell -> stage -> result) that failed, or none."""
    fails = [(n, k, s) for n, st in res.items() for k, s in st.items() if s.ok is False]
    L = L + ["", "## Failures", ""] + ([f"- {n} {k}: {s.message}" for n, k, s in fails] or ["none"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
