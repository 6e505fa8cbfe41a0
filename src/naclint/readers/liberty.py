"""Liberty reader: a small tokenizer + recursive parser of groups and attributes.

Keeps, per cell: area (um^2 as written), pins (direction), pg_pins (pg_type as
use) and complementary_pin.  Errors name file:line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError
from ..model import Cell, Pin

_TOK = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+|\n', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attrs: dict[str, str] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse(path: Path) -> Group:
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise InputError(path, f"cannot read Liberty ({e.strerror})") from None
    toks: list[tuple[str, int]] = []
    line = 1
    for m in _TOK.finditer(text):
        t = m.group(0)
        if t == "\n" or t == "\\\n":
            line += 1
            continue
        if t.startswith("/*") or t.startswith("//"):
            line += t.count("\n")
            continue
        toks.append((t, line))
        line += t.count("\n")
    if not toks:
        raise InputError(path, "empty Liberty file")
    top, i = _group(path, toks, 0)
    if top.kind != "library":
        raise InputError(path, f"expected 'library (...)', found '{top.kind}'", top.line)
    return top


def _expect(path: Path, toks, i: int, what: str) -> int:
    if i >= len(toks):
        raise InputError(path, f"unexpected end of file, expected '{what}'", toks[-1][1])
    if toks[i][0] != what:
        raise InputError(path, f"expected '{what}', found '{toks[i][0]}'", toks[i][1])
    return i + 1


def _args(path: Path, toks, i: int) -> tuple[list[str], int]:
    i = _expect(path, toks, i, "(")
    args: list[str] = []
    while i < len(toks) and toks[i][0] != ")":
        if toks[i][0] in "{};":
            raise InputError(path, f"unexpected '{toks[i][0]}' in argument list", toks[i][1])
        if toks[i][0] != ",":
            args.append(_unq(toks[i][0]))
        i += 1
    return args, _expect(path, toks, i, ")")


def _group(path: Path, toks, i: int) -> tuple[Group, int]:
    name, line = toks[i]
    args, i = _args(path, toks, i + 1)
    g = Group(name, args, line)
    i = _expect(path, toks, i, "{")
    n = len(toks)
    while True:
        if i >= n:
            raise InputError(path, f"group {name}({', '.join(args)}) opened at line {line} is never closed",
                             toks[-1][1])
        t, ln = toks[i]
        if t == "}":
            i += 1
            if i < n and toks[i][0] == ";":
                i += 1
            return g, i
        if t in "{}();:,":
            raise InputError(path, f"unexpected '{t}'", ln)
        if i + 1 >= n:
            raise InputError(path, f"unexpected end of file after '{t}'", ln)
        nxt = toks[i + 1][0]
        if nxt == ":":
            if i + 2 >= n:
                raise InputError(path, f"attribute {t} has no value", ln)
            g.attrs.setdefault(t, _unq(toks[i + 2][0]))
            i += 3
            if i < n and toks[i][0] == ";":
                i += 1
            elif i < n and toks[i][1] == ln and toks[i][0] != "}":
                raise InputError(path, f"missing ';' after attribute {t}", ln)
        elif nxt == "(":
            # complex attribute  name(args);  or group  name(args) { ... }
            j = i + 1
            args2, j = _args(path, toks, j)
            if j < n and toks[j][0] == "{":
                sub, i = _group(path, toks, i)
                g.groups.append(sub)
            else:
                g.attrs.setdefault(t, ",".join(args2))
                i = j + 1 if j < n and toks[j][0] == ";" else j
        else:
            raise InputError(path, f"expected ':' or '(' after '{t}', found '{nxt}'", ln)


def read(path: Path | str) -> dict[str, Cell]:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "Liberty file not found")
    return cells_of(parse(path), path)


def cells_of(lib: Group, path: Path) -> dict[str, Cell]:
    """The cells of a parsed library group."""
    cells: dict[str, Cell] = {}
    for g in lib.groups:
        if g.kind != "cell" or not g.args:
            continue
        c = Cell(g.args[0], "liberty", path, line=g.line)
        if "area" in g.attrs:
            try:
                c.area = float(g.attrs["area"])
            except ValueError:
                raise InputError(path, f"cell {c.name}: area '{g.attrs['area']}' is not a number", g.line) from None
        for p in g.groups:
            if p.kind == "pin" and p.args:
                if str(p.attrs.get("direction", "")).strip('"') == "internal":
                    continue   # a state node of the model (the kit's dlclkp M0), not a cell pin
                for nm in p.args:
                    c.pins[nm] = Pin(nm, p.attrs.get("direction"), None, line=p.line)
                if "complementary_pin" in p.attrs:
                    c.complements[p.args[0]] = p.attrs["complementary_pin"]
            elif p.kind == "pg_pin" and p.args:
                c.pins[p.args[0]] = Pin(p.args[0], p.attrs.get("direction", "inout"),
                                        p.attrs.get("pg_type"), line=p.line)
            elif p.kind == "bundle" or p.kind == "bus":
                for q in p.groups:
                    if q.kind == "pin" and q.args:
                        c.pins[q.args[0]] = Pin(q.args[0], q.attrs.get("direction"), line=q.line)
        cells[c.name] = c
    return cells
