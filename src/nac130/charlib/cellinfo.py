"""What the Liberty says about a cell's logic, derived from its spec and the
truth table of its Verilog model (never per-cell code).

Differential inputs (spec.pairs) are driven as pairs: only the true pin is a
free variable; its complement follows.  Arcs run from each free input to
each output it moves.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from nac130 import verilog
from nac130.spec import CellSpec

from . import CharError


@dataclass(frozen=True)
class Arc:
    related: str                  # true input pin
    output: str
    sense: str                    # positive_unate | negative_unate
    side: tuple[tuple[str, int], ...] = ()   # other free inputs held at these levels
    when: str = ""                # Liberty condition when the arc's sense depends on the side inputs


@dataclass
class CellInfo:
    name: str
    family: str                   # cmos | mcml | physical
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    free: list[str] = field(default_factory=list)        # inputs that are variables
    complement: dict[str, str] = field(default_factory=dict)   # pin -> its pair
    functions: dict[str, str] = field(default_factory=dict)    # output -> Liberty function
    arcs: list[Arc] = field(default_factory=list)
    # pins with no combinational arc, whose capacitance is still measured: (pin, side levels)
    cap_only: list[tuple[str, tuple[tuple[str, int], ...]]] = field(default_factory=list)
    latch: Latch | None = None
    ff: FlipFlop | None = None

    @property
    def clocked(self) -> Latch | FlipFlop | None:
        """The latch or flip-flop group of a clocked cell."""
        return self.latch or self.ff


@dataclass(frozen=True)
class Latch:
    """A level-sensitive latch, transparent while `enable` is high."""
    enable: str
    data: str
    q: str                        # function "IQ"
    qn: str                       # function "IQN"


@dataclass(frozen=True)
class FlipFlop:
    """An edge-triggered flip-flop: Q takes `data` at the rising edge of `clock`."""
    clock: str
    data: str
    q: str                        # function "IQ"
    qn: str                       # function "IQN"

    @property
    def enable(self) -> str:      # the clock pin, named as for a latch
        return self.clock


ENABLE = "CLK"                    # the clock pin of every clocked cell (nac130.cells.mcml_seq)


def _clocked_pins(spec: CellSpec, ci: CellInfo, kind: str) -> tuple[str, str, str]:
    """(D, Q, Q_N) of a clocked cell: the one free input besides the clock and
    the one output pair."""
    data = [p for p in ci.free if p != ENABLE]
    pairs = [(t, c) for t, c in spec.pairs if t in spec.outputs]
    if ENABLE not in ci.free or len(data) != 1 or len(pairs) != 1:
        raise CharError(f"{spec.name}: {kind} needs {ENABLE}, one data input and one output pair")
    (d,), ((q, qn),) = data, pairs
    return d, q, qn


def _latch(spec: CellSpec, ci: CellInfo) -> CellInfo:
    """Latch pins and arcs.  Its Verilog model holds Q at x while closed, so
    nothing comes from the truth table: D moves Q (Q_N) positively
    (negatively) while CLK is high; clock-to-Q and setup/hold are measured
    by the sequential bench, not as combinational arcs."""
    d, q, qn = _clocked_pins(spec, ci, "a latch")
    ci.latch = Latch(ENABLE, d, q, qn)
    ci.functions = {q: "IQ", qn: "IQN"}
    side = ((ENABLE, 1),)
    ci.arcs = [Arc(d, q, "positive_unate", side), Arc(d, qn, "negative_unate", side)]
    ci.cap_only = [(ENABLE, ((d, 1),))]
    return ci


def _flip_flop(spec: CellSpec, ci: CellInfo) -> CellInfo:
    """Flip-flop pins: no combinational arc at all (D reaches Q only at a
    clock edge; clock-to-Q and setup/hold come from the sequential bench).
    Input capacitance: CLK's with D high, D's with CLK low (the master
    transparent, so D sees its Miller load)."""
    d, q, qn = _clocked_pins(spec, ci, "a flip-flop")
    ci.ff = FlipFlop(ENABLE, d, q, qn)
    ci.functions = {q: "IQ", qn: "IQN"}
    ci.arcs = []
    ci.cap_only = [(ENABLE, ((d, 1),)), (d, ((ENABLE, 0),))]
    return ci


def _table(spec: CellSpec) -> list[tuple[dict, dict]]:
    return verilog.truth_table(spec)


def _function(rows, free: list[str], out: str) -> str:
    """Liberty function of `out` over the free inputs (constant, literal or SOP)."""
    ones = [ins for ins, outs in rows if outs[out]]
    if not ones:
        return "0"
    if len(ones) == len(rows):
        return "1"
    for p in free:
        if all(ins[p] == outs[out] for ins, outs in rows):
            return p
        if all(ins[p] != outs[out] for ins, outs in rows):
            return f"!{p}"
    terms = ["&".join(p if ins[p] else f"!{p}" for p in free) for ins in ones]
    return " | ".join(f"({t})" for t in terms)


def _when(states: list[tuple[tuple[str, int], ...]]) -> str:
    """Liberty condition true in exactly `states` (sum of products)."""
    terms = ["&".join(q if v else f"!{q}" for q, v in st) for st in states]
    return " | ".join(f"({t})" if len(states) > 1 else t for t in terms)


def _arcs(rows, free: list[str], outputs: list[str]) -> list[Arc]:
    """Arcs from each free input to each output it moves.  A unate arc is
    measured with the first sensitising side state; a non-unate one (e.g. an
    XOR input) becomes one conditional arc per sense, `when` its side states."""
    arcs = []
    key = lambda ins: tuple(ins[p] for p in free)
    by_key = {key(ins): outs for ins, outs in rows}
    for p in free:
        for o in outputs:
            by_sense: dict[str, list] = {}
            for ins, outs in rows:
                if ins[p]:
                    continue
                o_hi = by_key[key(dict(ins, **{p: 1}))][o]
                if o_hi != outs[o]:
                    side = tuple((q, ins[q]) for q in free if q != p)
                    by_sense.setdefault("positive_unate" if o_hi else "negative_unate", []).append(side)
            for sense, sides in sorted(by_sense.items()):
                when = _when(sides) if len(by_sense) > 1 else ""
                arcs.append(Arc(p, o, sense, sides[0], when))
    return arcs


def _kind(name: str) -> str | None:
    from nac130.cells import mcml_seq
    return mcml_seq.KIND.get(name)


def info(spec) -> CellInfo:
    """Pins, functions and arcs of `spec` (physical cells: none)."""
    if not isinstance(spec, CellSpec):
        return CellInfo(spec.name, "physical")
    comp = {}
    for t, c in spec.pairs:
        comp[t], comp[c] = c, t
    free = [p for p in spec.inputs if p not in {c for t, c in spec.pairs}]
    ci = CellInfo(spec.name, spec.family, list(spec.inputs), list(spec.outputs), free, comp)
    if _kind(spec.name) == "latch":
        return _latch(spec, ci)
    if _kind(spec.name) == "dff":
        return _flip_flop(spec, ci)
    rows = _table(spec)
    ci.functions = {o: _function(rows, free, o) for o in spec.outputs}
    ci.arcs = _arcs(rows, free, list(spec.outputs))
    return ci
