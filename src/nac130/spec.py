"""Cells as data: diffusion chains, metal-1 routes and pins.

A chain is one diffusion strip read left to right: contact nets alternate with
gates, e.g. ``["VGND", Gate("A"), "Y"]``.  The generator places contact columns
on the template's contact grid, centres each gate between its two contacts and
picks each gate's contact row from its net (RFN/RFP bias rows or the middle
signal row).  Nets meet through metal-1 routes given here; the generator drops
mcons wherever a route crosses li1 of the same net.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Literal

Side = Literal["left", "right"]


@dataclass(frozen=True)
class Gate:
    net: str
    l: float = 0.15                 # um
    pitch: float | None = None      # contact-to-contact, um; default: tightest on grid


@dataclass(frozen=True)
class Chain:
    kind: Literal["n", "p"]
    w: float                        # um, every device of the chain
    items: tuple                    # str (contact net) | Gate, alternating
    x0: float | None = None         # first contact column; default template's
    tabs: tuple[tuple[str, Side], ...] = ()   # li1 tab from an end contact to the next x-track


@dataclass(frozen=True)
class Wire:
    """Metal-1 centre line from (x0, y0) to (x1, y1); horizontal or vertical."""

    net: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass(frozen=True)
class Drop:
    """A met2 jumper from (x, y0) to (x, y1) with via1 and met1 pads at both
    ends (and an mcon at an end that lands on li1 of the same net)."""

    net: str
    x: float
    y0: float
    y1: float


@dataclass(frozen=True)
class Met2Run:
    """A horizontal met2 run at y through via1 stacks (met1 pad, mcon onto
    li1) at each x (um)."""

    net: str
    y: float
    xs: tuple[float, ...]


@dataclass(frozen=True)
class LiRect:
    """Extra li1 of a net: a strip extension or a riser (um)."""

    net: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass(frozen=True)
class LiLink:
    """Extra li1 in the signal gate-pad row joining a gate pad to x (um)."""

    net: str
    x: float


@dataclass(frozen=True)
class CellSpec:
    name: str
    family: Literal["cmos", "mcml", "physical", "converter", "bias"]
    chains: tuple[Chain, ...] = ()
    wires: tuple[Wire, ...] = ()
    links: tuple[LiLink, ...] = ()
    drops: tuple[Drop, ...] = ()
    runs: tuple[Met2Run, ...] = ()
    lis: tuple[LiRect, ...] = ()
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    pin_x: tuple[tuple[str, float], ...] = ()     # input pin -> x-track its pad reaches
    width_sites: int | None = None
    verilog: str = ""                              # behavioural body (assigns)
    pairs: tuple[tuple[str, str], ...] = ()        # (true, complement) pin pairs
    notes: str = ""
    drives: tuple[str, ...] = ()                   # bias nets this cell drives (bias cells)
    ties: tuple[tuple[str, str], ...] = ()         # (pin, bias net) that are one net by design
    brief: str = ""                                # the row of tech/brief.toml this cell builds

    @property
    def bias(self) -> tuple[str, ...]:
        """Every row cell carries both bias tracks (feed-through pins)."""
        return ("RFN", "RFP")

    @property
    def ports(self) -> tuple[str, ...]:
        return (*self.inputs, *self.outputs, *self.bias, "VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class PhysicalSpec:
    name: str
    kind: Literal["tap", "fill"]
    width_sites: int
    family: str = "physical"
    inputs: tuple = ()
    outputs: tuple = ()
    pairs: tuple = ()
    verilog: str = ""
    notes: str = ""
    chains: tuple = field(default=())
    brief: str = ""                 # the row of tech/brief.toml this cell builds

    @property
    def bias(self) -> tuple[str, ...]:
        return ("RFN", "RFP")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("RFN", "RFP", "VGND", "VNB", "VPB", "VPWR")
