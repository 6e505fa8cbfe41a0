"""naclint.lvs_diff names the nets and devices where a layout's wiring differs
from its netlist's: on small hand-built graphs, then on nac130 cells with a
complementary pair's labels swapped in the layout."""
from __future__ import annotations

import os
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import networkx as nx
import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from naclint import connect, damage, library, lvs_diff  # noqa: E402
from naclint.readers import gds, spice, techlef  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CDL = REPO / "cells" / "schematics"
MUX2, XOR2 = "nac130_mcml_mux2_1", "nac130_mcml_xor2_1"


def circuit(devices) -> nx.Graph:
    """Graph of (kind, gate, s/d, s/d) devices; nets starting '#' are unnamed."""
    g = nx.Graph()
    for i, (kind, gate, *sds) in enumerate(devices):
        g.add_node(("dev", i), label=kind)
        connect.add_terminal(g, ("dev", i), gate, "g")
        for x in sds:
            connect.add_terminal(g, ("dev", i), x, "sd")
    return g


# two pairs steered by S/S_N from one tail: S picks the A pair, S_N the B pair
TWO_PAIRS = [("n", "RFN", "VGND", "#tail"),
             ("n", "S", "#tail", "#n1"), ("n", "S_N", "#tail", "#n0"),
             ("n", "A", "Z_N", "#n1"), ("n", "A_N", "Z", "#n1"),
             ("n", "B", "Z_N", "#n0"), ("n", "B_N", "Z", "#n0")]


def relabel(devices, a: str, b: str):
    return [tuple(b if x == a else a if x == b else x for x in d) for d in devices]


def test_isomorphic_graphs_are_the_same():
    # other device order, other internal names: the same circuit
    other = [tuple({"#tail": "#t", "#n1": "#x", "#n0": "#y"}.get(x, x) for x in d) for d in reversed(TWO_PAIRS)]
    d = lvs_diff.compare(circuit(other), circuit(TWO_PAIRS))
    assert d.same and d.nets == [] and d.layout_devices == [] and d.netlist_devices == []
    assert "as the netlist" in d.describe()


def test_swapped_gate_pair_names_both_nets_and_their_devices():
    d = lvs_diff.compare(circuit(relabel(TWO_PAIRS, "S", "S_N")), circuit(TWO_PAIRS))
    assert not d.same
    assert d.nets == ["S", "S_N"] and d.swaps == [("S", "S_N")]
    assert d.layout_devices == [1, 2] and d.netlist_devices == [1, 2]
    msg = d.describe()
    assert "\n" not in msg
    assert msg.startswith("nets S, S_N differ")
    assert "layout nmos gate S shares s/d with gates B, B_N, netlist with gates A, A_N" in msg
    assert "layout nmos gate S_N shares s/d with gates A, A_N, netlist with gates B, B_N" in msg


def test_rewired_device_named_without_a_swap():
    # A_N moved onto the B pair's branch: every device keeps its own terminals
    moved = [d if d[1] != "A_N" else ("n", "A_N", "Z", "#n0") for d in TWO_PAIRS]
    d = lvs_diff.compare(circuit(moved), circuit(TWO_PAIRS))
    assert not d.same and d.swaps == []
    assert "A_N" in d.nets and d.layout_devices and d.netlist_devices
    # the moved device leads: its neighbours differ most
    assert d.describe().split(": ", 1)[1].startswith(
        "layout nmos gate A_N shares s/d with gates B, B_N, S_N, netlist with gates A, S;")


def test_regular_graphs_refinement_cannot_split_said_honestly():
    # one ring of six devices on unnamed nets vs two rings of three: not isomorphic,
    # yet every device and net sees the same neighbourhood
    def ring(ids):
        return [("n", "G", f"#{a}", f"#{b}") for a, b in zip(ids, ids[1:] + ids[:1])]
    d = lvs_diff.compare(circuit(ring([0, 1, 2, 3, 4, 5])), circuit(ring([0, 1, 2]) + ring([3, 4, 5])))
    assert not d.same and d.nets == [] and d.layout_devices == []
    assert "not isomorphic" in d.describe() and "regular" in d.describe()


def test_many_differing_devices_are_capped():
    d = lvs_diff.Diff(False, ["X"], details=[f"clause {i}" for i in range(5)])
    assert d.describe().endswith("clause 2; and 2 more")


# --- the built library ---------------------------------------------------------

def netlist_graph(cell: str) -> nx.Graph:
    """The netlist graph as checks/views.py builds it (no ties on these cells)."""
    return connect.netlist_graph(spice.read([CDL / f"{cell}.spice"])[cell])


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    """The two cells' GDS, generated from the registry (a clean clone has no build/)."""
    from nac130 import build
    out = tmp_path_factory.mktemp("lvs_diff") / "cells.gds"
    build.write_gds([MUX2, XOR2], out)
    return out


def layout(cell: str, tmp_path: Path, built: Path, swap: tuple[str, str] | None = None):
    """(device graph, devices) of `cell` from the generated GDS, labels `swap` exchanged."""
    ly = kdb.Layout()
    ly.read(str(built))
    if swap:
        damage.swap_labels(ly, cell, *swap)
    path = tmp_path / f"{cell}.gds"
    ly.write(str(path))
    c = gds.read(path, cells=[cell])[cell]
    nets = connect.extract(c, techlef.read(library.default_techlef()))
    return connect.device_graph(c, nets), connect.devices(c, nets)


def per_device_keys(cell: str, devices) -> tuple[Counter, Counter]:
    """(layout, netlist) device keys as the per-device comparison of views.py counts them."""
    cdl = spice.read([CDL / f"{cell}.spice"])[cell]
    ports = set(cdl.ports)

    def pn(x: str) -> str:
        return x if x in ports else "*"
    want = Counter((d.kind, pn(d.g), tuple(sorted(pn(x) for x in (d.d, d.s)))) for d in cdl.devices)
    return Counter((k, g, sd) for k, g, sd, _ in devices), want


def test_mux2_select_swap_named(tmp_path, built):
    clean, _ = layout(MUX2, tmp_path, built)
    assert lvs_diff.compare(clean, netlist_graph(MUX2)).same
    g, devs = layout(MUX2, tmp_path, built, ("S", "S_N"))
    got, want = per_device_keys(MUX2, devs)
    assert got == want           # only the wiring differs: the case this module is for
    d = lvs_diff.compare(g, netlist_graph(MUX2))
    assert not d.same and d.nets == ["S", "S_N"] and d.swaps == [("S", "S_N")]
    # the select devices: gated by S / S_N on both sides
    assert sorted(devs[i][1] for i in d.layout_devices) == ["S", "S_N"]
    cdl = spice.read([CDL / f"{MUX2}.spice"])[MUX2]
    assert sorted(cdl.devices[i].name for i in d.netlist_devices) == ["XMS", "XMSN"]
    msg = d.describe()
    assert "layout nmos gate S shares s/d with gates A0, A0_N, netlist with gates A1, A1_N" in msg
    assert "layout nmos gate S_N shares s/d with gates A1, A1_N, netlist with gates A0, A0_N" in msg


def test_xor2_select_swap_named(tmp_path, built):
    """B/B_N crossed: XOR's symmetry makes A/A_N or Z/Z_N crossed the same circuit,
    so each is offered; per-device keys alone do not see it."""
    clean, _ = layout(XOR2, tmp_path, built)
    assert lvs_diff.compare(clean, netlist_graph(XOR2)).same
    g, devs = layout(XOR2, tmp_path, built, ("B", "B_N"))
    got, want = per_device_keys(XOR2, devs)
    assert got == want
    d = lvs_diff.compare(g, netlist_graph(XOR2))
    assert not d.same and ("B", "B_N") in d.swaps
    assert {"B", "B_N"} <= set(d.nets) and d.layout_devices and d.netlist_devices
    assert "B_N" in d.describe() and "\n" not in d.describe()
