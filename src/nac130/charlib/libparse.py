"""A small Liberty reader: groups, simple and complex attributes, numeric
comparison of two Liberty texts, and NLDM table lookup."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import CharError

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)       # simple: name -> value (unquoted)
    complex: dict[str, list[str]] = field(default_factory=dict)  # name(args); last wins
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        got = self.find(kind, name)
        if not got:
            raise CharError(f"no {kind}({name or ''}) in {self.kind}({', '.join(self.args)})")
        return got[0]


def _strip(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return text.replace("\\\n", " ")


def _unq(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text: str) -> Group:
    """Parse Liberty text; returns the top group (library or a lone cell)."""
    toks = _TOKEN.findall(_strip(text))
    pos = 0

    def group_body(g: Group) -> None:
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                val = []
                pos += 1
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(_unq(v) for v in val)
            elif pos < len(toks) and toks[pos] == "(":
                args = []
                pos += 1
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex[name] = args
            else:
                raise CharError(f"Liberty syntax: unexpected {t!r} near token {pos}")

    root = Group("root", [])
    try:
        group_body(root)
    except IndexError:
        raise CharError("Liberty syntax: unexpected end of text") from None
    if len(root.groups) != 1:
        raise CharError(f"Liberty text holds {len(root.groups)} top groups, expected 1")
    return root.groups[0]


def read(path: Path) -> Group:
    """Parse a Liberty file; one-line CharError naming the file on failure."""
    try:
        return parse(Path(path).read_text())
    except OSError as e:
        raise CharError(f"{path}: cannot read ({e.strerror})") from None
    except CharError as e:
        raise CharError(f"{path}: {e}") from None


def cell_text(text: str, cell: str) -> str:
    """The `cell ("name") { ... }` block of a (large) Liberty text, by brace matching."""
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise CharError(f"no cell {cell} in the Liberty text")
    depth, i = 0, m.end() - 1
    while i < len(text):
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        if depth == 0:
            return text[m.start():i + 1]
        i += 1
    raise CharError(f"cell {cell}: unbalanced braces")


def floats(s: str) -> list[float]:
    return [float(x) for x in _NUMBER.findall(s)]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values[i1][i2]) of an NLDM table group (inline indices)."""
    i1 = floats(",".join(g.complex.get("index_1", [])))
    i2 = floats(",".join(g.complex.get("index_2", [])))
    rows = [floats(r) for r in g.complex.get("values", [])]
    if not i1 or not i2 or len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise CharError(f"table {g.kind}: indices and values do not agree")
    return i1, i2, rows


def lookup(g: Group, slew: float, load: float) -> float:
    """Bilinear interpolation (extrapolation at the edges) of an NLDM table."""
    i1, i2, v = table(g)

    def seg(xs: list[float], x: float) -> tuple[int, float]:
        k = 0
        while k < len(xs) - 2 and x > xs[k + 1]:
            k += 1
        return k, (x - xs[k]) / (xs[k + 1] - xs[k])

    a, fa = seg(i1, slew)
    b, fb = seg(i2, load)
    lo = v[a][b] + fb * (v[a][b + 1] - v[a][b])
    hi = v[a + 1][b] + fb * (v[a + 1][b + 1] - v[a + 1][b])
    return lo + fa * (hi - lo)


def compare(a: str, b: str, rtol: float) -> list[str]:
    """Differences between two Liberty texts: every non-numeric token must be
    equal, every number equal within `rtol` relative (exact zeros equal)."""
    ta = _TOKEN.findall(_strip(a))
    tb = _TOKEN.findall(_strip(b))
    out = []
    if len(ta) != len(tb):
        out.append(f"token count {len(ta)} vs {len(tb)}")
    context = ""
    for x, y in zip(ta, tb):
        nx, ny = _NUMBER.findall(x), _NUMBER.findall(y)
        sx, sy = _NUMBER.sub("#", x), _NUMBER.sub("#", y)
        if sx != sy or len(nx) != len(ny):
            out.append(f"{context}: {x!r} vs {y!r}")
        else:
            for u, w in zip(map(float, nx), map(float, ny)):
                if abs(u - w) > rtol * max(abs(u), abs(w)):
                    out.append(f"{context}: {u:g} vs {w:g} (rel {abs(u - w) / max(abs(u), abs(w)):.2e})")
        if not _NUMBER.fullmatch(x.strip('"')) and x not in "{}();:,":
            context = x if not x.startswith('"') else context + " " + x
            context = context[-80:]
        if len(out) > 50:
            break
    return out
