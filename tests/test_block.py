"""Issue 7: the routed block uses every row cell and signs off clean."""
from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from nac130.block import cells as bcells, netlist
from nac130.block.flow import REPO, TOP, run
from nac130.charlib import libparse

CASES = Path(__file__).parent / "cases" / "block"
LIB_TT = REPO / "lib" / "nac130_tt.lib"


def test_roles_come_from_functions():
    lib = libparse.read(CASES / "future_cells.lib")
    kinds = {n: bcells.classify(n, lib).kind
             for n in ("f_and", "f_mux4", "f_fa", "f_dff", "f_c2m", "f_m2c")}
    assert kinds == {"f_and": "mcml_and2", "f_mux4": "mcml_mux4", "f_fa": "mcml_fa",
                     "f_dff": "mcml_dff", "f_c2m": "c2m", "f_m2c": "m2c"}
    fa = bcells.classify("f_fa", lib)
    assert sorted(fa.ins) == ["A", "B", "CI"] and fa.outs == ["S", "CO"]
    with pytest.raises(bcells.BlockError, match="match no block role"):
        bcells.classify("f_odd", lib)


def test_future_cells_all_used():
    """With every planned kind present the circuit still uses each cell."""
    shipped = bcells.row_cells(LIB_TT)
    lib = libparse.read(CASES / "future_cells.lib")
    extra = {n: bcells.classify(n, lib) for n in ("f_and", "f_mux4", "f_fa", "f_dff", "f_c2m", "f_m2c")}
    b = netlist.Builder({**shipped, **extra})
    b.alu()
    b.check_coverage()
    assert "clk" in b.inputs and all(b.counts()[n] >= 1 for n in extra)


def _simulate(v: Path, tmp: Path, clocked: bool) -> str:
    tb = tmp / "tb.v"
    clk = "clk = 0; #1 clk = 1; #1 clk = 0; #1 clk = 1; #1 clk = 0;" if clocked else ""
    tb.write_text(f"""`timescale 1ns/1ps
module tb;
  reg [3:0] a, b; reg cin; reg [1:0] op; {'reg clk;' if clocked else ''}
  wire [3:0] y; wire cout, par; integer i, bad; reg [4:0] s; reg [3:0] e;
  {TOP} dut (.a(a), .b(b), .cin(cin), .op(op), {'.clk(clk), ' if clocked else ''}.y(y), .cout(cout), .par(par));
  initial begin
    bad = 0;
    for (i = 0; i < 2048; i = i + 1) begin
      {{op, cin, a, b}} = i; #1 {clk} #1;
      s = a + b + cin;
      e = op == 0 ? s[3:0] : op == 1 ? a ^ b : op == 2 ? a & b : a | b;
      if (y !== e || cout !== s[4] || par !== ^e) bad = bad + 1;
    end
    $display("MISMATCHES %0d", bad);
    $finish;
  end
endmodule
""")
    exe = tmp / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(REPO / "lib" / "nac130.v"), str(v), str(tb)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", str(exe)], capture_output=True, text=True, check=True).stdout


def test_netlist_is_the_alu(tmp_path):
    missing = [t for t in ("iverilog", "vvp") if shutil.which(t) is None]
    assert not missing, f"not on PATH (needed to simulate the block netlist): {', '.join(missing)}"
    b = netlist.build(LIB_TT)
    v = tmp_path / f"{TOP}.v"
    v.write_text(netlist.verilog(b))
    out = _simulate(v, tmp_path, "clk" in b.inputs)
    assert "MISMATCHES 0" in out, out


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    return run(out, threads=2), out


def test_block_places_routes_and_signs_off(routed):
    res, out = routed
    assert not res.get("error"), res.get("error")
    assert res["route_violations"] == 0
    assert res["drc_magic"]["ok"] and res["drc_magic"]["errors"] == 0, res["drc_magic"]
    assert res["drc_klayout"]["ok"] and res["drc_klayout"]["errors"] == 0, res["drc_klayout"]
    assert res["lvs"]["ok"], res["lvs"]
    assert "Circuits match uniquely" in Path(res["lvs"]["report"]).read_text()
    assert res["ok"] and json.loads((out / "result.json").read_text())["ok"]


def test_every_row_cell_placed(routed):
    res, _ = routed
    assert set(res["cells"]) == set(bcells.row_cells(LIB_TT))
    assert all(n >= 1 for n in res["cells"].values()), res["cells"]


def test_sta_ran_at_tt_and_ss(routed):
    res, out = routed
    for corner in ("tt", "ss"):
        s = res["sta"][corner]
        # the worst-slack path is whatever it is (at tt an input into a latch,
        # two cells); the logic between registers must be timed through cells
        assert s["ok"] and s["arrival_ns"] > 0 and s["start"] and s["end"] and s["path_cells"], s
        r = s["register_path"]
        assert r and r["arrival_ns"] > 0 and len(r["path_cells"]) >= 3, s
        # SPEF covers every signal net; left out: supply ports, outputs with no load
        assert all(d in ("RFN", "RFP", "VGND", "VPWR") or "/" in d for d in s["unannotated"]), s
