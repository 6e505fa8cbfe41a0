"""MCML cells.  One tail (RFN, long L, split in two halves around VGND), one
differential pair per input level, two pfet loads gated by RFP whose drains
line up with the pair's outer drains.

Pin convention: inputs X / X_N, outputs Z / Z_N; the pairs are declared in
`pairs` (the source of truth the Liberty's complementary_pin comes from).
"""
from ..spec import CellSpec, Chain, Gate, Wire

TAIL = Gate("RFN", l=1.0)          # 2 x W=0.42/L=1.0: ~10 uA near RFN = 0.9 V (tt)
LOAD = Gate("RFP", l=1.0, pitch=1.84)  # pitch lines the load drains up with the pair's
WN, WP = 0.42, 0.79
N_MID = 1.00
P_MID = 2.855

BUF = CellSpec(
    "nac130_mcml_buf_1", "mcml",
    chains=(Chain("n", WN, ("Z_N", Gate("A"), "TAIL", TAIL, "VGND", TAIL, "TAIL", Gate("A_N"), "Z"),
                  tabs=(("Z_N", "left"), ("Z", "right"))),
            Chain("p", WP, ("Z_N", LOAD, "VPWR", LOAD, "Z"),
                  tabs=(("Z_N", "left"), ("Z", "right")))),
    wires=(Wire("TAIL", 0.92, N_MID, 3.68, N_MID),
           Wire("Z_N", 0.23, N_MID, 0.23, P_MID),
           Wire("Z", 4.37, N_MID, 4.37, P_MID)),
    inputs=("A", "A_N"), outputs=("Z", "Z_N"),
    pairs=(("A", "A_N"), ("Z", "Z_N")),
    verilog="assign Z = A; assign Z_N = ~A;",
)




# ---- gates built from their current-steering trees (nac130.mcml_tree) ----
from ..mcml_tree import Pair, Tree, mcml_cell  # noqa: E402

AB = ("A", "A_N", "B", "B_N")
Z = ("Z", "Z_N")


def _xor3_tree(a, b, c, out, tag):
    """Parity tree: A, then B on both sides, the equal-parity nodes merged, then C."""
    z, zn = out
    p0, p1, n1, n0 = (f"{tag}P0", f"{tag}P1", f"{tag}A1", f"{tag}A0")
    return Tree(out, f"{tag}TAIL", (
        Pair(a, f"{tag}TAIL", n1, n0),
        Pair(b, n1, p0, p1), Pair(b, n0, p1, p0),
        Pair(c, p0, zn, z), Pair(c, p1, z, zn)))


def _maj_tree(a, b, c, out, tag):
    """Majority: A, then B; A != B leaves the vote to C (one merged node)."""
    z, zn = out
    return Tree(out, f"{tag}TAIL", (
        Pair(a, f"{tag}TAIL", f"{tag}A1", f"{tag}A0"),
        Pair(b, f"{tag}A1", zn, f"{tag}X"), Pair(b, f"{tag}A0", f"{tag}X", z),
        Pair(c, f"{tag}X", zn, z)))


TREE_ARGS: dict = {}


def _tree_cell(name, trees, **kw):
    TREE_ARGS[name] = dict(trees=trees, **kw)
    return mcml_cell(name, trees, **kw)


# AND/NAND and OR/NOR, balanced: both B branches pass an A-level pair (so OUT
# and OUTB are both two levels from the tail) and a dummy A pair on a source
# with no path to the tail gives each output three drains and each input
# three gates.  Placed as a mirror image: the three A pairs side by side with
# OUTB's three drains left of the middle pair's source and OUT's right, the
# loads centred on that axis, B pair and tail at the side.  The outer pairs'
# mirroring leaves each gate beside the same drains and sets the trunks: A's
# (upper) trunk overlaps OUT's and OUTB's wires alike, A_N's runs under both.
# The loads' contacts are spread (LOAD_PITCH_WIDE) so both tabs sit outside
# A's trunk and keep a pin access point.  (Searched placements put OUT's wire
# along the input trunks for twice OUTB's length: 0.5 fF more, 17-21 % A-arc
# skew.)
LOAD_PITCH_WIDE = 2.3
NAND2 = _tree_cell(
    "nac130_mcml_nand2_1",
    (Tree(Z, "TAIL", (Pair("B", "TAIL", "N1", "N0"), Pair("A", "N1", "Z_N", "Z"),
                      Pair("A", "N0", "Z", "Z"), Pair("A", "ND", "Z_N", "Z_N"))),),
    inputs=AB, outputs=Z, order=(("T", 0), (0, 0, 1), (0, 3, 1), (0, 1, 0), (0, 2, 0)),
    load_pitch=LOAD_PITCH_WIDE,
    verilog="assign Z = A & B; assign Z_N = ~(A & B);")

NOR2 = _tree_cell(
    "nac130_mcml_nor2_1",
    (Tree(Z, "TAIL", (Pair("B", "TAIL", "N1", "N0"), Pair("A", "N1", "Z_N", "Z_N"),
                      Pair("A", "N0", "Z_N", "Z"), Pair("A", "ND", "Z", "Z"))),),
    inputs=AB, outputs=Z, order=((0, 1, 1), (0, 2, 0), (0, 3, 0), (0, 0, 1), ("T", 0)),
    load_pitch=LOAD_PITCH_WIDE,
    verilog="assign Z = A | B; assign Z_N = ~(A | B);")

MUX2 = _tree_cell(
    "nac130_mcml_mux2_1",
    (Tree(Z, "TAIL", (Pair("S", "TAIL", "N1", "N0"),
                      Pair("A1", "N1", "Z_N", "Z"), Pair("A0", "N0", "Z_N", "Z"))),),
    inputs=("A0", "A0_N", "A1", "A1_N", "S", "S_N"), outputs=Z,
    verilog="assign Z = S ? A1 : A0; assign Z_N = ~Z;")

XOR2 = _tree_cell(
    "nac130_mcml_xor2_1",
    (Tree(Z, "TAIL", (Pair("B", "TAIL", "N1", "N0"),
                      Pair("A", "N1", "Z", "Z_N"), Pair("A", "N0", "Z_N", "Z"))),),
    inputs=AB, outputs=Z, verilog="assign Z = A ^ B; assign Z_N = ~(A ^ B);")

# XOR3: an input and its complement must couple alike to the output pair.
# With output wires over the pmos row, the C-level pairs (one drain on each
# output) spread both wires over both upper tracks and only one of C / C_N
# gets a trunk, right under them (0.46 vs 0.08 fF to the outputs, C-arc skew
# 11-13 %).  `low_outputs` joins each output's drains on an nmos-row track
# and climbs once, at the end drain beside its tab: the C trunk has no output
# wire above it.  The C pairs' mirroring sets which output's trunk runs over
# the P1 trunk (OUT/OUTB C 1.12 / 1.10 fF here); worst skew 7.5 % tt, 7.8 % ss.
XOR3 = _tree_cell(
    "nac130_mcml_xor3_1", (_xor3_tree("A", "B", "C", Z, ""),),
    inputs=(*AB, "C", "C_N"), outputs=Z, low_outputs=True,
    order=(("T", 0), (0, 0, 1), (0, 1, 1), (0, 2, 0), (0, 3, 0), (0, 4, 1)),
    verilog="assign Z = A ^ B ^ C; assign Z_N = ~(A ^ B ^ C);")

MUX4 = _tree_cell(
    "nac130_mcml_mux4_1",
    (Tree(Z, "TAIL", (Pair("S1", "TAIL", "H", "L", fingers=2),
                      Pair("S0", "H", "N3", "N2", fingers=2), Pair("S0", "L", "N1", "N0", fingers=2),
                      Pair("A3", "N3", "Z_N", "Z"), Pair("A2", "N2", "Z_N", "Z"),
                      Pair("A1", "N1", "Z_N", "Z"), Pair("A0", "N0", "Z_N", "Z"))),),
    inputs=("A0", "A0_N", "A1", "A1_N", "A2", "A2_N", "A3", "A3_N", "S0", "S0_N", "S1", "S1_N"),
    outputs=Z,
    # select pairs folded (W 1.3) for the swing ratio, see CELLS below;
    # data pairs beside their select pair, the tail and S1 in the middle
    order=((0, 3), (0, 4), (0, 1), ("T", 0), (0, 0), (0, 2), (0, 5), (0, 6)),
    # OUT bridges OUTB's tab on met2; S0's trunk on met2 couples to both
    # outputs alike (on metal 1 it hugs OUTB's wire: S0-arc skew 10.5 % at ss)
    m2_trunks=True,
    verilog="assign Z = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0); assign Z_N = ~Z;")

# Full adder, not built yet: no placement routes.  Every input gates pairs
# in both trees, so A/A_N, B/B_N and CI/CI_N all want trunks across the
# cell, more than the upper tracks hold (met1 2.25, the two P tracks, met2
# 1.85); the two trees' output wires take the P tracks too.  Tried (all "do
# not fit the tracks"): the random search (3000 orders) with and without
# m2_trunks; with low_outputs (outputs off the P tracks); designer orders
# tree by tree (sum | carry, CI pairs meeting in the middle; or tails and A
# pairs in the middle) and pairs of one
# input interleaved across the trees, every mirroring; met2 trunks stacked
# over the metal-1 input tracks (tree by tree: no fit either; not kept).
# What is left: more horizontal resources (a taller cell, or met2 tracks
# between the bias rails with jumpers routed around them) or one pin per
# tree joined on met2 if naclint/LEF accept it.  Schematic: cells/schematics/nac130_mcml_fa_1.spice.
FA_TREES = (_xor3_tree("A", "B", "CI", ("S", "S_N"), "S"),
            _maj_tree("A", "B", "CI", ("CO", "CO_N"), "C"))
FA_ARGS = dict(trees=FA_TREES, inputs=("A", "A_N", "B", "B_N", "CI", "CI_N"),
               outputs=("S", "S_N", "CO", "CO_N"), low_outputs=True,
               verilog="assign S = A ^ B ^ CI; assign S_N = ~S; "
                       "assign CO = (A & B) | (CI & (A ^ B)); assign CO_N = ~CO;")

# MUX4's select pairs sit two and three levels above the tail; at W 0.65
# (what the nmos row holds) each leaked a little current to the off side at
# the 0.40 V swing: swing ratio (thesis 3.3.3, >= 0.98) 0.968 / 0.967 at
# tt / ss after extraction.  Folded into two fingers (W 1.3) they switch
# fully: 0.999 / 1.005 on the schematic, 0.981 / 0.985 extracted.  Folding
# only S1 was not enough (0.980 / 0.9795 on the schematic).
# XOR3 fell short of the swing ratio (0.974 / 0.973 at tt / ss) while the
# RFP replica modelled a one-level buffer; since it models a three-level path
# (bias.py, thesis 5.3e) it meets every limit.
CELLS = (BUF, MUX2, XOR2, NAND2, NOR2, MUX4, XOR3)

DRAFTS = ()
