"""The block's structural Verilog: a 4-bit ALU built from every row cell.

    a, b (4 bits), cin, op (2 bits)[, clk]  ->  y (4 bits), cout, par

CMOS inputs go through CMOS-to-MCML converters (until those exist: the pin
and a CMOS inverter give the true and complement rails).  The MCML datapath
is a carry-select adder (low two bits ripple from cin; the high two bits are
added twice, with carry 0 and 1 from the tie cells as differential constants,
and MUX2s pick by the low carry), XOR/AND/OR of a and b, a MUX4 (or MUX2 tree)
picking the result by op, and a parity bit (XOR3).  op is held by latches and
the results by flip-flops when the library has them; MCML buffers drive the
op fan-out.  Outputs leave through MCML-to-CMOS converters and CMOS buffers
(cout through an inverter from the complement rail).

Each function uses the library's cell for it when there is one and a
composition of other cells otherwise; several cells of one kind are used in
turn.  `build` fails unless every row cell other than tap and fill (placed
by the flow) is instantiated at least once.  RFN/RFP and supply pins are
joined by the flow (global connections), not here.

    python -m nac130.block.netlist --liberty lib/nac130_tt.lib --out build/block/nac130_block.v
"""
from __future__ import annotations

import argparse
import sys
from collections import Counter
from pathlib import Path

from nac130.charlib import CharError

from .cells import BIAS_PINS, BlockError, Cell, by_kind, row_cells

TOP = "nac130_block"
BITS = 4
PLACED_BY_FLOW = ("tap", "fill")

FALLBACKS = {
    "c2m": "CMOS-to-MCML converter: the pin and a CMOS inverter",
    "m2c": "MCML-to-CMOS converter: the true (or complement) rail straight into buf_1 (inv_1)",
    "mcml_fa": "full adder: XOR2/XOR3 sum and a MUX2 carry (p ? c : a)",
    "mcml_xor3": "XOR3: two XOR2",
    "mcml_mux4": "MUX4: three MUX2",
    "mcml_and2": "AND2 (NAND2 cell): MUX2 with a constant 0",
    "mcml_or2": "OR2 (NOR2 cell): MUX2 with a constant 1",
    "mcml_latch": "latch: op not latched",
    "mcml_dff": "flip-flop: outputs not registered",
    "bias": "RFN/RFP bias cells: RFN and RFP are block pins",
}
Diff = tuple[str, str]      # (true net, complement net)


class Builder:
    def __init__(self, cells: dict[str, Cell]):
        self.kinds = by_kind(cells)
        self.cells = cells
        self.insts: list[tuple[str, str, dict[str, str]]] = []
        self.turn: Counter = Counter()
        self.nets: list[str] = []
        self.memo: dict[tuple, tuple] = {}
        self.inputs: list[str] = []
        self.outputs: list[str] = []
        self._const: dict[int, Diff] = {}

    # -- plumbing -----------------------------------------------------------
    def has(self, kind: str) -> bool:
        return kind in self.kinds

    def net(self, hint: str) -> str:
        name = f"n{len(self.nets)}_{hint}"
        self.nets.append(name)
        return name

    def place(self, kind: str, conns: dict[str, str]) -> None:
        group = self.kinds[kind]
        cell = group[self.turn[kind] % len(group)]
        self.turn[kind] += 1
        self.insts.append((cell.name, f"u{len(self.insts)}_{kind}", dict(conns)))

    def _cell(self, kind: str) -> Cell:
        group = self.kinds[kind]
        return group[self.turn[kind] % len(group)]

    def mcml(self, kind: str, *ins: Diff) -> list[Diff]:
        """One MCML cell of `kind`; inputs and outputs in the role's formal order."""
        key = (kind, ins)
        if key in self.memo:            # the same function of the same nets: reuse
            return self.memo[key]
        c = self._cell(kind)
        conns = {}
        for pin, (p, n) in zip(c.ins, ins):
            conns[pin], conns[c.comp[pin]] = p, n
        outs = []
        for pin in c.outs:
            z = (self.net(kind), self.net(kind + "_n"))
            conns[pin], conns[c.comp[pin]] = z
            outs.append(z)
        self.place(kind, conns)
        self.memo[key] = outs
        return outs

    def cmos(self, kind: str, a: str) -> str:
        c = self._cell(kind)
        y = self.net(kind)
        self.place(kind, {c.ins[0]: a, c.outs[0]: y})
        return y

    # -- functions, each with a fallback composition ------------------------
    def const(self, v: int) -> Diff:
        """Differential constant from the tie cells: (LO, HI) is 0, (HI, LO) is 1."""
        if not self._const:
            lo, hi = self.net("lo"), self.net("hi")
            self.place("tielo", {self._cell("tielo").outs[0]: lo})
            self.place("tiehi", {self._cell("tiehi").outs[0]: hi})
            self._const = {0: (lo, hi), 1: (hi, lo)}
        return self._const[v]

    def to_mcml(self, x: str) -> Diff:
        if self.has("c2m"):
            c = self._cell("c2m")
            z = (self.net("c2m"), self.net("c2m_n"))
            self.place("c2m", {c.ins[0]: x, c.outs[0]: z[0], c.comp[c.outs[0]]: z[1]})
            return z
        return x, self.cmos("inv", x)

    def to_cmos(self, z: Diff, pin: str, invert: bool = False) -> None:
        """Drive output `pin` with z; `invert`: through an inverter from the complement."""
        src = (z[1], z[0]) if invert else z
        if self.has("m2c"):
            c = self._cell("m2c")
            x = self.net("m2c")
            self.place("m2c", {c.ins[0]: src[0], c.comp[c.ins[0]]: src[1], c.outs[0]: x})
        else:
            x = src[0]
        kind = "inv" if invert else "buf"
        c = self._cell(kind)
        self.place(kind, {c.ins[0]: x, c.outs[0]: pin})

    def buf(self, a: Diff) -> Diff:
        return self.mcml("mcml_buf", a)[0]

    def xor2(self, a: Diff, b: Diff) -> Diff:
        return self.mcml("mcml_xor2", a, b)[0]

    def xor3(self, a: Diff, b: Diff, c: Diff) -> Diff:
        if self.has("mcml_xor3"):
            return self.mcml("mcml_xor3", a, b, c)[0]
        return self.xor2(self.xor2(a, b), c)

    def mux2(self, d0: Diff, d1: Diff, s: Diff) -> Diff:
        return self.mcml("mcml_mux2", d0, d1, s)[0]

    def mux4(self, d: list[Diff], s0: Diff, s1: Diff) -> Diff:
        if self.has("mcml_mux4"):
            return self.mcml("mcml_mux4", *d, s0, s1)[0]
        return self.mux2(self.mux2(d[0], d[1], s0), self.mux2(d[2], d[3], s0), s1)

    def and2(self, a: Diff, b: Diff) -> Diff:
        if self.has("mcml_and2"):
            return self.mcml("mcml_and2", a, b)[0]
        return self.mux2(self.const(0), b, a)           # a ? b : 0

    def or2(self, a: Diff, b: Diff) -> Diff:
        if self.has("mcml_or2"):
            return self.mcml("mcml_or2", a, b)[0]
        return self.mux2(b, self.const(1), a)           # a ? 1 : b

    def fa(self, a: Diff, b: Diff, c: Diff) -> tuple[Diff, Diff]:
        if self.has("mcml_fa"):
            s, co = self.mcml("mcml_fa", a, b, c)
            return s, co
        p = self.xor2(a, b)
        return self.xor3(a, b, c) if self.has("mcml_xor3") else self.xor2(p, c), \
            self.mux2(a, c, p)                          # carry: p ? c : a

    def seq(self, kind: str, d: Diff, clk: Diff | None) -> Diff:
        """Through a latch / flip-flop of the library when it has one."""
        if clk is None or not self.has(kind):
            return d
        return self.mcml(kind, d, clk)[0]

    # -- the circuit ----------------------------------------------------------
    def alu(self) -> None:
        def port(name: str) -> str:
            self.inputs.append(name)
            return name
        a = [self.to_mcml(port(f"a[{i}]")) for i in range(BITS)]
        b = [self.to_mcml(port(f"b[{i}]")) for i in range(BITS)]
        cin = self.to_mcml(port("cin"))
        clocked = self.has("mcml_dff") or self.has("mcml_latch")
        clk = self.buf(self.to_mcml(port("clk"))) if clocked else None
        op = [self.buf(self.seq("mcml_latch", self.to_mcml(port(f"op[{i}]")), clk))
              for i in range(2)]
        half = BITS // 2
        s, c = [], cin
        for i in range(half):                           # low half: ripple
            si, c = self.fa(a[i], b[i], c)
            s.append(si)
        alt = []                                        # high half, carry 0 and 1
        for k in (0, 1):
            sk, ck = [], self.const(k)
            for i in range(half, BITS):
                si, ck = self.fa(a[i], b[i], ck)
                sk.append(si)
            alt.append((sk, ck))
        s += [self.mux2(alt[0][0][j], alt[1][0][j], c) for j in range(BITS - half)]
        cout = self.mux2(alt[0][1], alt[1][1], c)
        y = [self.mux4([s[i], self.xor2(a[i], b[i]), self.and2(a[i], b[i]),
                        self.or2(a[i], b[i])], op[0], op[1]) for i in range(BITS)]
        par = self.xor3(y[0], y[1], self.xor2(y[2], y[3]))
        for i in range(BITS):
            self.to_cmos(self.seq("mcml_dff", y[i], clk), self._out(f"y[{i}]"))
        self.to_cmos(self.seq("mcml_dff", cout, clk), self._out("cout"), invert=True)
        self.to_cmos(self.seq("mcml_dff", par, clk), self._out("par"))
        for c in self.kinds.get("bias", []):            # joined to RFN/RFP by the flow
            extra = [p for p in (*c.ins, *c.outs) if p not in BIAS_PINS]
            if extra:
                raise BlockError(f"{c.name}: bias cell with pins {extra}; give them a role")
            self.insts.append((c.name, f"u{len(self.insts)}_bias", {}))

    def fallbacks(self) -> list[str]:
        """What stands in for the cells the library does not have yet."""
        return [text for kind, text in FALLBACKS.items() if not self.has(kind)]

    def _out(self, name: str) -> str:
        self.outputs.append(name)
        return name

    def counts(self) -> Counter:
        return Counter(cell for cell, _, _ in self.insts)

    def check_coverage(self) -> None:
        used = self.counts()
        missing = [n for n, c in self.cells.items()
                   if c.kind not in PLACED_BY_FLOW and used[n] == 0]
        if missing:
            raise BlockError(f"row cells not used by the block: {', '.join(missing)}")


def _bus(ports: list[str]) -> list[tuple[str, int]]:
    """[(base, width)] keeping order; width 0 for a scalar."""
    out: dict[str, int] = {}
    for p in ports:
        base, _, idx = p.partition("[")
        out[base] = max(out.get(base, 0), int(idx[:-1]) + 1 if idx else 0)
    return list(out.items())


def verilog(b: Builder) -> str:
    ins, outs = _bus(b.inputs), _bus(b.outputs)
    lines = ["// generated by nac130.block.netlist; do not edit",
             f"module {TOP} ({', '.join(n for n, _ in ins + outs)});"]
    for d, group in (("input", ins), ("output", outs)):
        for n, w in group:
            lines.append(f"  {d} {f'[{w - 1}:0] ' if w else ''}{n};")
    lines += [f"  wire {n};" for n in b.nets]
    for cell, name, conns in b.insts:
        pins = ", ".join(f".{p}({n})" for p, n in conns.items())
        lines.append(f"  {cell} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def build(liberty: Path) -> Builder:
    b = Builder(row_cells(liberty))
    b.alu()
    b.check_coverage()
    return b


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--liberty", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    try:
        b = build(a.liberty)
    except (BlockError, CharError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(verilog(b))
    for cell, n in sorted(b.counts().items()):
        print(f"{cell:24s} {n}")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
