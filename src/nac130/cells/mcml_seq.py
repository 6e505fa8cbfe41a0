"""MCML sequential cells: the D latch (a flip-flop is not drawn yet, see below).

A latch is one current-steering tree (thesis ch. 2.3): the clock pair on the
tail sends the current either to the sense pair (gated by D: the output
follows D) or to the hold pair, whose gates are the outputs themselves, so
the cross-coupled pair keeps the last state while CLK is low.  It is
bistable when the pair's small-signal gain exceeds one; the sequential bench
measures it (`signoff.seq_bench`).

No flip-flop yet.  Two latch trees in one row (master M/M_N transparent
while CLK is low, slave while high) do not route in mcml_tree's track model:
M/M_N must reach the slave's sense gates, so where master and slave meet four
output wires (M, M_N, Q, Q_N) want the two pmos-row tracks, and the clock
pairs of both latches need CLK and CLK_N trunks across the same place, where
only the one input track is free (the met2 track is cut by every output
drain's jumper).  Merging neighbouring gate contacts saves one trunk each
for M and CLK, but then the four internal nets of the two trees need four
nmos-row tracks (there are three).  The sequential bench already handles
edge-triggered cells (`signoff.seq_bench`, kind "dff").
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
    inputs=DCLK, outputs=Q,
    # tail | clock pair | hold pair | sense pair, the loads over the last two:
    # every output drain lies between the two output tabs, so neither output
    # wire passes over the other output's pin; the hold gates climb between
    # the load strips.  Output met1 7 % apart, extracted C: `nac130.balance`
    order=(("T", 0), (0, 0), (0, 2), (0, 1)),
    verilog="reg q; always @* if (CLK) q = D; assign Q = q; assign Q_N = ~q;")

# how each cell is clocked, for the sequential bench: "latch" (level) or "dff" (edge)
KIND = {LATCH.name: "latch"}

# The latch passes every sign-off stage; charlib writes its Liberty latch
# group (D -> Q tables, CLK -> Q and setup/hold from signoff.seq_bench).
CELLS = (LATCH,)
DRAFTS = ()
