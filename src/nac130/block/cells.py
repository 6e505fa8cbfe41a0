"""The row cells a block may use, and what each one does.

The set of row cells is the registry (nac130.cells.ALL); what a cell does is
read from the Liberty (pin directions, complementary pins, functions, ff and
latch groups) and matched against a small table of roles, so a new cell lands
in a role without naming it here.  A cell matching no role is an error: the
block must use every row cell.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from nac130.charlib import libparse
from nac130 import cells as _registry
from nac130.spec import PhysicalSpec

BIAS_PINS = ("RFN", "RFP")


class BlockError(ValueError):
    """The library cannot make the block (a cell with no role, a bad Liberty)."""


@dataclass
class Cell:
    name: str
    kind: str                      # role: see ROLES, plus tap/fill/bias/tiehi/tielo
    ins: list[str] = field(default_factory=list)    # formal order of the role
    outs: list[str] = field(default_factory=list)   # formal order of the role
    comp: dict[str, str] = field(default_factory=dict)  # pin -> complementary pin


def _eval(expr: str, env: dict[str, int]) -> int:
    """Evaluate a Liberty function (! & | ^ + * parentheses, 0/1) on 0/1 values."""
    toks = re.findall(r"[A-Za-z_][A-Za-z_0-9\[\]]*|[01]|[!&|^+*()']", expr)
    py = []
    for t in toks:
        if t in env:
            py.append(f"v[{t!r}]")
        elif t in "01":
            py.append(t)
        elif t == "!":
            py.append("1-")
        elif t in "&*":
            py.append("&")
        elif t in "|+":
            py.append("|")
        elif t in "^()":
            py.append(t)
        else:
            raise BlockError(f"cannot read Liberty function {expr!r} (token {t!r})")
    return int(eval(" ".join(py), {"__builtins__": {}}, {"v": env})) & 1  # noqa: S307


# Logic roles: formal inputs, formal outputs and their reference functions.
# Only the true (non-complement) pins of MCML cells take part.
ROLES: dict[str, tuple[tuple[str, ...], dict[str, object]]] = {
    "inv": (("a",), {"y": lambda a: 1 - a}),
    "buf": (("a",), {"y": lambda a: a}),
    "and2": (("a", "b"), {"y": lambda a, b: a & b}),
    "or2": (("a", "b"), {"y": lambda a, b: a | b}),
    "xor2": (("a", "b"), {"y": lambda a, b: a ^ b}),
    "xor3": (("a", "b", "c"), {"y": lambda a, b, c: a ^ b ^ c}),
    "mux2": (("d0", "d1", "s"), {"y": lambda d0, d1, s: d1 if s else d0}),
    "mux4": (("d0", "d1", "d2", "d3", "s0", "s1"),
             {"y": lambda d0, d1, d2, d3, s0, s1: (d0, d1, d2, d3)[2 * s1 + s0]}),
    "fa": (("a", "b", "c"), {"s": lambda a, b, c: a ^ b ^ c,
                             "co": lambda a, b, c: (a & b) | (c & (a ^ b))}),
}


def _match(ins: list[str], outs: dict[str, str]) -> tuple[str, list[str], list[str]] | None:
    """Find (role, inputs in formal order, outputs in formal order)."""
    for role, (fins, fouts) in ROLES.items():
        if len(fins) != len(ins) or len(fouts) != len(outs):
            continue
        for perm in itertools.permutations(ins):
            for operm in itertools.permutations(outs):
                ok = True
                for vals in itertools.product((0, 1), repeat=len(ins)):
                    env = dict(zip(perm, vals))
                    for fo, o in zip(fouts.values(), operm):
                        if _eval(outs[o], env) != fo(*vals):
                            ok = False
                            break
                    if not ok:
                        break
                if ok:
                    return role, list(perm), list(operm)
    return None


def _var(expr: str) -> str:
    """The pin of a one-variable ff/latch expression such as "D" or "CLK"."""
    names = re.findall(r"[A-Za-z_][A-Za-z_0-9]*", expr)
    if len(names) != 1 or expr.strip().startswith("!"):
        raise BlockError(f"cannot use ff/latch expression {expr!r} (want one true pin)")
    return names[0]


def classify(name: str, lib: libparse.Group) -> Cell:
    """The role of Liberty cell `name` (already known to be a row cell)."""
    got = lib.find("cell", name)
    if not got:
        raise BlockError(f"{name}: in the registry but not in the Liberty")
    g = got[0]
    pins = {p.args[0]: p.attrs for p in g.find("pin")}
    comp = {}
    for p, a in pins.items():
        if "complementary_pin" in a:
            comp[p] = a["complementary_pin"]
            comp[a["complementary_pin"]] = p
    signal = {p: a for p, a in pins.items() if p not in BIAS_PINS}
    true_in = [p for p, a in signal.items() if a.get("direction") == "input"
               and not (p in comp and p.endswith("_N"))]
    true_out = {p: a.get("function", "") for p, a in signal.items()
                if a.get("direction") == "output" and not (p in comp and p.endswith("_N"))}
    if any(pins.get(b, {}).get("direction") == "output" for b in BIAS_PINS) or re.search(
            r"_(rfn|rfp)_", name):
        return Cell(name, "bias", true_in, list(true_out), comp)
    seq = g.find("ff") or g.find("latch")
    if seq:
        s = seq[0]
        clk = _var(s.attrs.get("clocked_on") or s.attrs.get("enable", ""))
        d = _var(s.attrs.get("next_state") or s.attrs.get("data_in", ""))
        q = [p for p, f in true_out.items() if f.strip() == s.args[0]]
        if not q:
            raise BlockError(f"{name}: no output with function {s.args[0]!r}")
        kind = ("mcml_" if d in comp else "") + ("dff" if s.kind == "ff" else "latch")
        return Cell(name, kind, [d, clk], q, comp)
    if not signal:
        return Cell(name, "fill")   # tap and fill are told apart by the registry
    if not true_in and len(true_out) == 1:
        f = next(iter(true_out.values())).strip()
        if f in ("0", "1"):
            return Cell(name, "tiehi" if f == "1" else "tielo", [], list(true_out), comp)
    diff_in = any(p in comp for p in true_in)
    diff_out = any(p in comp for p in true_out)
    m = _match(true_in, true_out)
    if m is None:
        raise BlockError(f"{name}: Liberty functions match no block role; add one to "
                         f"nac130.block.cells.ROLES and use it in nac130.block.netlist")
    role, fins, fouts = m
    if role == "buf" and diff_out and not diff_in:
        role = "c2m"
    elif role == "buf" and diff_in and not diff_out:
        role = "m2c"
    elif diff_in != diff_out:
        raise BlockError(f"{name}: mixes differential and single-ended pins in role {role}")
    prefix = "mcml_" if diff_in and role not in ("c2m", "m2c") else ""
    return Cell(name, prefix + role, fins, fouts, comp)


def row_cells(liberty: Path) -> dict[str, Cell]:
    """Every shipped row cell of the registry, classified, by name."""
    lib = libparse.read(liberty)
    out = {}
    for name, spec in _registry.ALL.items():
        if isinstance(spec, PhysicalSpec):
            out[name] = Cell(name, spec.kind)    # "tap" / "fill"
        else:
            out[name] = classify(name, lib)
    return out


def by_kind(cells: dict[str, Cell]) -> dict[str, list[Cell]]:
    kinds: dict[str, list[Cell]] = {}
    for c in cells.values():
        kinds.setdefault(c.kind, []).append(c)
    return kinds
