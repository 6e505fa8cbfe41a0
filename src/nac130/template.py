"""The 12-track template, read from nac130/data/nac130_template.toml (the one source of truth,
shipped as package data so an installed naclint finds it)."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

# The checkout the flows (sign-off, characterisation, block) read and write; an installed
# package has none, and only naclint and the template are used from it.
REPO = Path(__file__).resolve().parents[2]
TEMPLATE_FILE = Path(__file__).resolve().parent / "data" / "nac130_template.toml"


class TemplateError(ValueError):
    """A template file is missing, malformed or inconsistent."""


@dataclass(frozen=True)
class Template:
    """Numbers of a row template (um). `raw` keeps every table for readers."""

    path: Path
    raw: dict

    def __getitem__(self, key: str) -> dict:
        try:
            return self.raw[key]
        except KeyError:
            raise TemplateError(f"{self.path}: no [{key}] table") from None

    def num(self, table: str, key: str) -> float:
        try:
            return float(self[table][key])
        except KeyError:
            raise TemplateError(f"{self.path}: [{table}] has no '{key}'") from None

    @property
    def name(self) -> str:
        return self["library"]["name"]

    @property
    def height(self) -> float:
        return self.num("site", "height")

    @property
    def site_width(self) -> float:
        return self.num("site", "width")

    def check(self) -> None:
        """Consistency the rest of the project relies on."""
        h, pitch, n = self.height, self.num("tracks", "pitch"), self.num("tracks", "count")
        if abs(h - pitch * n) > 1e-9:
            raise TemplateError(f"{self.path}: height {h} is not {int(n)} x {pitch}")
        bias = self.raw.get("bias", {})   # a CMOS library's template has no bias tracks
        for tbl, key in (("bias", k) for k in bias if k.endswith("_y")):
            y = self.num(tbl, key)
            half = self.num("bias", "width") / 2 + self.num("rails", "met1_width") / 2
            if abs(y - self.num("rails", "vgnd_y")) < half or abs(y - self.num("rails", "vpwr_y")) < half:
                raise TemplateError(f"{self.path}: bias track {key}={y} touches a rail")


def load(path: Path | str = TEMPLATE_FILE) -> Template:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise TemplateError(f"{path}: cannot read template ({e.strerror})") from None
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        # Python 3.11's message carries "(at line N, column M)"
        m = re.search(r"(.*) \(at line (\d+), column \d+\)", str(e))
        where, msg = (m.group(2), m.group(1)) if m else ("?", str(e))
        raise TemplateError(f"{path}:{where}: {msg}") from None
    t = Template(path=path, raw=raw)
    t.check()
    return t


@lru_cache(maxsize=1)
def default() -> Template:
    return load()
