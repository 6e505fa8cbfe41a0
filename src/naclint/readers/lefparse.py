"""A small LEF statement parser shared by the cell LEF and tech LEF readers.

Produces a tree of `Block` (keyword, name, line, statements, children);
every statement keeps its line so errors can name file:line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError

_TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')

# block openers by context; their END form: None -> "END <name>", "" -> bare END,
# otherwise "END <keyword>"
_OPENERS = {
    "top": {"UNITS": "UNITS", "PROPERTYDEFINITIONS": "PROPERTYDEFINITIONS", "LAYER": None,
            "VIA": None, "VIARULE": None, "SITE": None, "MACRO": None,
            "NONDEFAULTRULE": None, "SPACING": "SPACING", "BEGINEXT": "ENDEXT"},
    "MACRO": {"PIN": None, "OBS": ""},
    "PIN": {"PORT": ""},
}


@dataclass
class Stmt:
    words: list[str]
    line: int


@dataclass
class Block:
    keyword: str
    name: str
    line: int
    stmts: list[Stmt] = field(default_factory=list)
    children: list["Block"] = field(default_factory=list)
    extra: list[str] = field(default_factory=list)   # words after the name (e.g. DEFAULT)

    def first(self, key: str) -> Stmt | None:
        for s in self.stmts:
            if s.words and s.words[0].upper() == key:
                return s
        return None

    def all(self, key: str) -> list[Stmt]:
        return [s for s in self.stmts if s.words and s.words[0].upper() == key]


def _tokens(text: str) -> list[tuple[str, int]]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        # strip comments outside strings
        if "#" in line:
            parts = re.split(r'("[^"]*")', line)
            keep = []
            for p in parts:
                if p.startswith('"'):
                    keep.append(p)
                elif "#" in p:
                    keep.append(p.split("#", 1)[0])
                    break
                else:
                    keep.append(p)
            line = "".join(keep)
        out.extend((m.group(0), n) for m in _TOKEN.finditer(line))
    return out


def parse(path: Path) -> Block:
    """Parse `path` into a root Block ('top'); InputError with file:line on bad syntax."""
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise InputError(path, f"cannot read LEF ({e.strerror})") from None
    toks = _tokens(text)
    root = Block("top", "", 1)
    pos = _block(path, toks, 0, root, "top", end=None)
    if pos < len(toks):
        raise InputError(path, f"unexpected '{toks[pos][0]}' after END LIBRARY", toks[pos][1])
    return root


def _block(path: Path, toks: list, i: int, blk: Block, ctx: str, end: str | None) -> int:
    """Fill `blk` from toks[i:]; return index after its END."""
    openers = _OPENERS.get(ctx, {})
    n = len(toks)
    while i < n:
        word, line = toks[i]
        up = word.upper()
        if up == "END":
            if ctx == "top":
                if i + 1 < n and toks[i + 1][0].upper() == "LIBRARY":
                    return i + 2
                raise InputError(path, f"unexpected END {toks[i + 1][0] if i + 1 < n else ''}".strip(), line)
            if end == "":
                return i + 1
            got = toks[i + 1][0] if i + 1 < n else "<end of file>"
            if got != end:
                raise InputError(path, f"END {got} does not close {blk.keyword} {blk.name or end} "
                                       f"(opened at line {blk.line})", line)
            return i + 2
        if up in openers and not (ctx == "top" and up == "SPACING" and _is_stmt(toks, i)):
            close = openers[up]
            j = i + 1
            name = ""
            extra: list[str] = []
            if close is None:
                if j >= n or toks[j][0] == ";":
                    raise InputError(path, f"{up} without a name", line)
                name = toks[j][0]
                j += 1
                # rest of the opener line (e.g. VIA name DEFAULT, VIARULE name GENERATE)
                while j < n and toks[j][1] == line and toks[j][0] != ";":
                    extra.append(toks[j][0])
                    j += 1
                close = name
            child = Block(up, name, line, extra=extra)
            blk.children.append(child)
            sub = up if up in _OPENERS else up
            i = _block(path, toks, j, child, sub, close)
            continue
        # a statement: words up to ';'
        words = []
        start = line
        while i < n and toks[i][0] != ";":
            if words and toks[i][0].upper() == "END" and toks[i][1] != start:
                raise InputError(path, f"statement '{' '.join(words)}' is missing its ';'", start)
            words.append(toks[i][0])
            i += 1
        if i >= n:
            raise InputError(path, f"unexpected end of file in {blk.keyword} {blk.name}".strip()
                             + (f" (opened at line {blk.line})" if ctx != 'top' else ""), start)
        blk.stmts.append(Stmt(words, start))
        i += 1
    if ctx != "top":
        raise InputError(path, f"{blk.keyword} {blk.name} (line {blk.line}) is never closed "
                               f"(END {end or ''} missing)".replace("  ", " "), toks[-1][1] if toks else 1)
    return i


def _is_stmt(toks: list, i: int) -> bool:
    """Top-level 'SPACING' opener vs a one-line statement (rare)."""
    return i + 1 < len(toks) and toks[i + 1][0] == ";"


def number(path: Path, st: Stmt, idx: int) -> float:
    """Word `idx` of `st` as a float, or InputError naming file:line."""
    try:
        return float(st.words[idx])
    except (IndexError, ValueError):
        raise InputError(path, f"expected a number in '{' '.join(st.words)}'", st.line) from None
