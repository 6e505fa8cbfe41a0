"""MCML cells.  One tail (RFN, long L, split in two halves around VGND), one
differential pair per input level, two pfet loads gated by RFP whose drains
line up with the pair's outer drains.

Pin convention: inputs X / X_N, outputs Z / Z_N; the pairs are declared in
`pairs` (the source of truth the Liberty's complementary_pin comes from).
"""
from dataclasses import replace

from ..mcml_tree import L_LOAD, LOAD_PITCH, WP_LOAD
from ..spec import CellSpec, Chain, Gate, Wire

TAIL = Gate("RFN", l=1.0)          # 2 x W=0.42/L=1.0: ~10 uA near RFN = 0.9 V (tt)
LOAD = Gate("RFP", l=L_LOAD, pitch=LOAD_PITCH)  # pitch lines the load drains up with the pair's
WN, WP = 0.42, WP_LOAD
N_MID = 1.00
P_MID = 2.855

BUF = CellSpec(
    "nac130_mcml_buf_1", "mcml",
    brief="cell.mcml_buf",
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
    """Majority: A, then B; A != B leaves the vote to C (one merged node X).
    A == B decides alone, but its current still passes a C-level pair whose
    drains both go to the decided output (Y1, Y0): every path is three
    devices long, so OUT and OUTB switch alike on a B arc (with B deciding
    straight onto an output the B-arc skew is 23 / 45 % rise / fall on the
    schematic at tt; with the dummy pairs 1 / 2 %).  The dummies are drawn
    drains out, so the three C-level pairs share their output columns in
    one chain (see FA)."""
    z, zn = out
    return Tree(out, f"{tag}TAIL", (
        Pair(a, f"{tag}TAIL", f"{tag}A1", f"{tag}A0"),
        Pair(b, f"{tag}A1", f"{tag}Y1", f"{tag}X"), Pair(b, f"{tag}A0", f"{tag}X", f"{tag}Y0"),
        Pair(c, f"{tag}X", zn, z), Pair(c, f"{tag}Y1", zn, zn), Pair(c, f"{tag}Y0", z, z)))


TREE_ARGS: dict = {}


def _tree_cell(name, trees, brief="", **kw):
    TREE_ARGS[name] = dict(trees=trees, **kw)
    return replace(mcml_cell(name, trees, **kw), brief=brief)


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
    brief="cell.mcml_nand2",
    inputs=AB, outputs=Z, order=(("T", 0), (0, 0, 1), (0, 3, 1), (0, 1, 0), (0, 2, 0)),
    load_pitch=LOAD_PITCH_WIDE,
    verilog="assign Z = A & B; assign Z_N = ~(A & B);")

NOR2 = _tree_cell(
    "nac130_mcml_nor2_1",
    (Tree(Z, "TAIL", (Pair("B", "TAIL", "N1", "N0"), Pair("A", "N1", "Z_N", "Z_N"),
                      Pair("A", "N0", "Z_N", "Z"), Pair("A", "ND", "Z", "Z"))),),
    brief="cell.mcml_nor2",
    inputs=AB, outputs=Z, order=((0, 1, 1), (0, 2, 0), (0, 3, 0), (0, 0, 1), ("T", 0)),
    load_pitch=LOAD_PITCH_WIDE,
    verilog="assign Z = A | B; assign Z_N = ~(A | B);")

MUX2 = _tree_cell(
    "nac130_mcml_mux2_1",
    (Tree(Z, "TAIL", (Pair("S", "TAIL", "N1", "N0"),
                      Pair("A1", "N1", "Z_N", "Z"), Pair("A0", "N0", "Z_N", "Z"))),),
    brief="cell.mcml_mux2",
    inputs=("A0", "A0_N", "A1", "A1_N", "S", "S_N"), outputs=Z,
    verilog="assign Z = S ? A1 : A0; assign Z_N = ~Z;")

XOR2 = _tree_cell(
    "nac130_mcml_xor2_1",
    (Tree(Z, "TAIL", (Pair("B", "TAIL", "N1", "N0"),
                      Pair("A", "N1", "Z", "Z_N"), Pair("A", "N0", "Z_N", "Z"))),),
    brief="cell.mcml_xor2",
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
    brief="cell.mcml_xor3",
    inputs=(*AB, "C", "C_N"), outputs=Z, low_outputs=True,
    order=(("T", 0), (0, 0, 1), (0, 1, 1), (0, 2, 0), (0, 3, 0), (0, 4, 1)),
    verilog="assign Z = A ^ B ^ C; assign Z_N = ~(A ^ B ^ C);")

MUX4 = _tree_cell(
    "nac130_mcml_mux4_1",
    (Tree(Z, "TAIL", (Pair("S1", "TAIL", "H", "L", fingers=2),
                      Pair("S0", "H", "N3", "N2", fingers=2), Pair("S0", "L", "N1", "N0", fingers=2),
                      Pair("A3", "N3", "Z_N", "Z"), Pair("A2", "N2", "Z_N", "Z"),
                      Pair("A1", "N1", "Z_N", "Z"), Pair("A0", "N0", "Z_N", "Z"))),),
    brief="cell.mcml_mux4",
    inputs=("A0", "A0_N", "A1", "A1_N", "A2", "A2_N", "A3", "A3_N", "S0", "S0_N", "S1", "S1_N"),
    outputs=Z,
    # select pairs folded (W 1.3) for the swing ratio, see CELLS below;
    # data pairs beside their select pair, the tail and S1 in the middle
    order=((0, 3), (0, 4), (0, 1), ("T", 0), (0, 0), (0, 2), (0, 5), (0, 6)),
    # OUT bridges OUTB's tab on met2; S0's trunk on met2 couples to both
    # outputs alike (on metal 1 it hugs OUTB's wire: S0-arc skew 10.5 % at ss)
    m2_trunks=True,
    verilog="assign Z = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0); assign Z_N = ~Z;")

# MUX4's select pairs sit two and three levels above the tail; at W 0.65
# (what the nmos row holds) each leaked a little current to the off side at
# the 0.40 V swing: swing ratio (thesis 3.3.3, >= 0.98) 0.968 / 0.967 at
# tt / ss after extraction.  Folded into two fingers (W 1.3) they switch
# fully: 0.999 / 1.005 on the schematic, 0.981 / 0.985 extracted.  Folding
# only S1 was not enough (0.980 / 0.9795 on the schematic).
# XOR3 fell short of the swing ratio (0.974 / 0.973 at tt / ss) while the
# RFP replica modelled a one-level buffer; since it models a three-level path
# (bias.py, thesis 5.3e) it meets every limit.

# Full adder (thesis 6.1): an XOR3 sum and a majority carry, each with its
# own tail and loads.  Every input gates pairs in both trees, so A, B and CI
# each want two trunks across the cell: more than the default router's upper
# band holds (metal 1 at 2.25 and the P tracks, one met2 run; its output
# jumpers cross every met2 track).  `climb` lifts the outputs in li1 beside
# chain ends instead, which frees met2 for trunks over the upper band and the
# nmos row (`nac130.mcml_climb`).
# It must fit between the block's tap cells (<= 28 um apart: 58 sites), so
# pairs that share an end net share its contact column in one chain (each
# join saves a 0.69 um chain gap): the sum's two B pairs (P0/P1), the two
# tails (VGND), the carry's B pairs (X) and its three C-level pairs (the
# outputs; both outputs keep a chain end to climb beside).  65 sites -> 58.
# Placement, chosen by design-time search over orders, mirrorings and load
# pitches: the sum tree on the left (B pairs outermost, then C pairs and A
# pair), both tails in the middle, then the carry's A pair, B pairs and C
# pairs.  Criteria in turn: OUT/OUTB drawn area alike layer by layer (naclint),
# extracted OUT/OUTB capacitance within 10 % (S/S_N 1.113 / 1.093 fF, CO/CO_N
# 0.790 / 0.864 fF: CO_N is the heavier output in every placement that
# routes, by 8.7-13 %), then extracted skew (worst 6.7 % tt, 6.3 % ss).  Each
# tree's load pitch puts its tabs on its risers (sum 1.84, carry 2.3 um).
FA = _tree_cell(
    "nac130_mcml_fa_1",
    (_xor3_tree("A", "B", "CI", ("S", "S_N"), "S"), _maj_tree("A", "B", "CI", ("CO", "CO_N"), "C")),
    brief="cell.mcml_fa",
    inputs=("A", "A_N", "B", "B_N", "CI", "CI_N"), outputs=("S", "S_N", "CO", "CO_N"), climb=True,
    order=(((0, 2, 0), (0, 1, 0)), (0, 3, 0), (0, 4, 1), (0, 0, 0), (("T", 0), ("T", 1)),
           (1, 0, 0), ((1, 2, 1), (1, 1, 1)), ((1, 4, 0), (1, 3, 0), (1, 5, 0))),
    load_pitch=(1.84, 2.3),
    verilog="assign S = A ^ B ^ CI; assign S_N = ~S; "
            "assign CO = (A & B) | (CI & (A ^ B)); assign CO_N = ~CO;")

CELLS = (BUF, MUX2, XOR2, NAND2, NOR2, MUX4, XOR3, FA)
DRAFTS = ()
