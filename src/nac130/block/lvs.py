"""The block's LVS reference: OpenROAD's flat Verilog with supply pins
(write_verilog -include_pwr_gnd) as a SPICE subcircuit over the cells'
hand-written schematics (cells/schematics/<cell>.spice)."""
from __future__ import annotations

import re
from pathlib import Path

from nac130.signoff.magic import subckt_ports

_MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", re.S)
_DECL = re.compile(r"\b(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);")
_INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.S | re.M)
_CONN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


class LvsInputError(ValueError):
    pass


def _bits(msb: str | None, lsb: str | None, name: str) -> list[str]:
    if msb is None:
        return [name]
    hi, lo = int(msb), int(lsb)
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


def parse(verilog: Path) -> tuple[str, list[str], list[tuple[str, str, dict[str, str]]]]:
    """(module, ports bit by bit, [(cell, instance, {pin: net})]) of a flat netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(verilog).read_text(), flags=re.S)
    m = _MODULE.search(text)
    if not m:
        raise LvsInputError(f"{verilog}: no module")
    top, body = m.group(1), m.group(3)
    ports: list[str] = []
    for d in _DECL.finditer(body):
        for name in d.group(4).split(","):
            ports += _bits(d.group(2), d.group(3), name.strip())
    insts = []
    for i in _INST.finditer(body):
        cell, name, conns = i.group(1), i.group(2), i.group(3)
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        pins = {p: n.replace(" ", "") for p, n in _CONN.findall(conns)}
        insts.append((cell, name.lstrip("\\"), pins))
    return top, ports, insts


def spice(verilog: Path, schematics: Path, out: Path) -> Path:
    """Write the reference netlist: used cells' schematics, then the top."""
    top, ports, insts = parse(verilog)
    used = sorted({c for c, _, _ in insts})
    parts, order = [], {}
    for cell in used:
        f = schematics / f"{cell}.spice"
        if not f.is_file():
            raise LvsInputError(f"{f}: no schematic for cell {cell}")
        parts.append(f.read_text())
        order[cell] = subckt_ports(f, cell)
    lines = [f".subckt {top} {' '.join(ports)}"]
    for cell, name, pins in insts:
        missing = [p for p in order[cell] if p not in pins]
        if missing:
            raise LvsInputError(f"{verilog}: {name} ({cell}) leaves {', '.join(missing)} open")
        lines.append(f"X{name} {' '.join(pins[p] for p in order[cell])} {cell}")
    lines.append(f".ends {top}")
    out.write_text("\n".join(parts) + "\n" + "\n".join(lines) + "\n.end\n")
    return out
