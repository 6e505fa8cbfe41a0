"""MCML sequential cells: the D latch and the master-slave D flip-flop.

A latch is one current-steering tree (thesis ch. 2.3): the clock pair on the
tail sends the current either to the sense pair (gated by D: the output
follows D) or to the hold pair, whose gates are the outputs themselves, so
the cross-coupled pair keeps the last state while CLK is low.  It is
bistable when the pair's small-signal gain exceeds one; the sequential bench
measures it (`nac130.signoff.seq_bench`).

The flip-flop is two latch trees in one row (master M/M_N transparent while
CLK is low, slave while high).  Drawn the latch's way it did not route:
where master meets slave four output wires (M, M_N, Q, Q_N) wanted the two
pmos-row tracks, and both clock trunks had to cross there too.  Router
features (`nac130.mcml_tree`, general, unused by the other cells) make it
fit, see DFF below: pairs grouped into one diffusion chain sharing an output
drain, hold gates dropped onto their outputs' low trunks, each tree's loads
slid on their own (and allowed past the nmos row), extra room between two
chains.
"""
from ..mcml_tree import Pair, Tree
from .mcml import _tree_cell     # registers the trees for `python -m nac130.balance`

DCLK = ("D", "D_N", "CLK", "CLK_N")
Q = ("Q", "Q_N")


def latch_tree(d: str, clk: str, out: tuple[str, str], tag: str) -> Tree:
    """Transparent while `clk` is high: out follows d, else holds.  A high
    gate pulls its `on_true` drain low, hence the drains (comp, true)."""
    q, qn = out
    return Tree(out, f"{tag}TAIL", (
        Pair(clk, f"{tag}TAIL", f"{tag}S", f"{tag}H"),
        Pair(d, f"{tag}S", qn, q),
        Pair(q, f"{tag}H", qn, q)))


LATCH = _tree_cell(
    "nac130_mcml_latch_1", (latch_tree("D", "CLK", Q, ""),),
    brief="cell.mcml_latch",
    inputs=DCLK, outputs=Q,
    # tail | clock pair | hold pair | sense pair, the loads over the last two:
    # every output drain lies between the two output tabs, so neither output
    # wire passes over the other output's pin; the hold gates climb between
    # the load strips.  Output met1 7 % apart, extracted C: `nac130.balance`
    order=(("T", 0), (0, 0), (0, 2), (0, 1)),
    verilog="reg q; always @* if (CLK) q = D; assign Q = q; assign Q_N = ~q;")

# Master-slave flip-flop: master M/M_N transparent while CLK is low (its
# clock pair's true input is CLK_N), slave Q/Q_N while CLK is high, so Q
# takes D at the rising edge.  Placement, left to right:
#   master hold+sense | master clock | master tail | slave tail | slave clock | slave sense | gap | slave hold
# * the clock pairs sit two tails apart where no output jumper crosses: CLK
#   joins in li1 along the contact row, CLK_N on the metal-1 input track;
# * every output's drains join on a low trunk and its hold gates drop onto
#   it (`low_outputs`), so the loads take no risers and the three nmos-row
#   tracks hold each latch's three internal nets beside its two trunks; the
#   master's sense and hold pairs share their M column (a group in `order`);
# * only M/M_N climb, on the two pmos-row tracks across both tails to the
#   slave's sense gates at its master-facing end; the slave's loads lie right
#   of those gates (no output wire passes a slave tab), 1.6 um past the nmos row;
# * the slave's pairs stay apart (each output two end drains, as in the
#   latch), 0.69 um further apart than usual ("G"): Q_N's and Q's jumpers
#   then sit alike under the loads, so Q and Q_N match per layer and in
#   extracted C (naclint differential, 10 %) and both tabs keep access points.
DFF = _tree_cell(
    "nac130_mcml_dff_1",
    (latch_tree("D", "CLK_N", ("M", "M_N"), "M"), latch_tree("M", "CLK", Q, "S")),
    brief="cell.mcml_dff",
    inputs=DCLK, outputs=Q, low_outputs=True, overhang=2.0,
    order=(((0, 2, 0), (0, 1, 1)), (0, 0, 0), ("T", 0), ("T", 1), (1, 0, 0), (1, 1, 0), ("G", 0.69), (1, 2, 0)),
    verilog="reg q; always @(posedge CLK) q <= D; assign Q = q; assign Q_N = ~q;")

# how each cell is clocked, for the sequential bench: "latch" (level) or "dff" (edge)
KIND = {LATCH.name: "latch", DFF.name: "dff"}

# Both pass every sign-off stage; charlib writes the latch's Liberty latch
# group (D -> Q tables, CLK -> Q and setup/hold from nac130.signoff.seq_bench) and
# the flip-flop's ff group (CLK -> Q, setup/hold on the rising edge).
CELLS = (LATCH, DFF)
DRAFTS = ()
