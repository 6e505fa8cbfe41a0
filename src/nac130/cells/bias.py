"""Bias cells of an MCML row (thesis 5.3, 5.4; paper figure 3).  They drive
the row's met2 bias tracks, so every gate abutted in the row gets RFN and RFP
by abutment.  `drives` names the track a cell drives (its LEF pin is an
output; the sign-off flow picks its DC test by it); a pin that is a bias net
itself is declared in `ties` (naclint reads it from the registry).

RFN: a current mirror's input half.  The reference current IREF flows into
two diode-connected nfets cut exactly like an MCML gate's tail (2 x 0.42/1.0):
the gate voltage they settle at is RFN, so each gate's tail mirrors IREF 1:1.
"""
from ..mcml_tree import L_LOAD, LOAD_PITCH, PAIR_PITCH, WN_PAIR, WP_LOAD
from ..spec import CellSpec, Chain, Drop, Gate, LiLink, LiRect, Met2Run, Wire

N_MID = 1.00
TRACK = 1.87
DIODE = Gate("IREF", l=1.0)       # the tail's half device, diode-connected
TAIL = Gate("RFN", l=1.0)         # an MCML gate's tail half (2 x 0.42/1.0 ~ 10 uA)

RFN = CellSpec(
    "nac130_mcml_rfn_1", "bias",
    brief="cell.rfn",
    chains=(Chain("n", 0.42, ("IREF", DIODE, "VGND", DIODE, "IREF")),),
    wires=(Wire("IREF", 0.46, N_MID, 3.22, N_MID),),
    links=(LiLink("IREF", 2.53),),
    lis=(LiRect("IREF", 2.415, 0.85, 2.645, 1.90),),   # gate pads down to the drains' met1
    drops=(Drop("IREF", 0.46, 0.51, N_MID),),      # IREF is the RFN track
    inputs=("IREF",), drives=("RFN",), ties=(("IREF", "RFN"),),
    notes="IREF in (sunk to VGND), RFN out on the met2 track",
)

# RFP: the variable swing controller (thesis 5.3, paper fig. 3).  A replica
# of the library's deepest gate path gives RL, the low output level such a
# gate has at this bias; a two-stage amplifier forces RL = VREF (= VDD -
# swing, supplied on the VREF pin):
#   stage 1, nmos pair (VREF on the mirror's diode side, RL on the output
#   side, RFN tail, pmos mirror) -> S1;
#   stage 2, pmos common source on S1 with an RFN current sink -> RFP,
# which must reach ~0.2 V, below what a one-stage nmos-input amplifier gives.
# RL above VREF (swing too small) lowers S1, turns the stage-2 pfet on
# harder, raises RFP, weakens the replica load and pulls RL back down.
#
# The replica models a three-level tree (XOR3, the full adder's sum; thesis
# 5.3e: size the controller on the largest gate, smaller gates then swing a
# little more, never less): the tail, three stacked pair nfets (W as the
# trees' pairs) held on by VPWR, and the bottom level's off nfet, gated by
# VREF (a gate's low input) and leaking to VPWR as the off side of a real
# tree does.  That leak, at the lowest source, is what costs a deep tree its
# swing: with it the replica's RFP rises 5 % at tt (schematic: 0.192 ->
# 0.202 V); the upper levels' off nfets would add 0.002 V.  Gating the leak
# by RL instead (= VREF at balance, and local) made a positive-feedback path
# that needed ~1 pF on RFP to settle (measured); on VREF, 100 fF suffices.
MIRROR = Gate("D1", l=0.5, pitch=1.84)
# stage 2 pfet cut like the mirror's and biased by one tail half (half the
# stage-1 tail): at balance its Vsg equals the diode's, so S1 = D1 and the
# amplifier has no systematic offset
CS = Gate("S1", l=0.5, pitch=1.61)      # pitch: its pad clears the replica's gate pads
P_MID = 2.855
RFP_Y = 3.57
RT_Y = 1.20                             # met2 from the leak nfet to the replica's tail
HELD_ON = Gate("VPWR", pitch=PAIR_PITCH)
LOAD_G = Gate("RFP", l=L_LOAD, pitch=LOAD_PITCH)

RFP = CellSpec(
    "nac130_mcml_rfp_1", "bias",
    # leftmost: the leak nfet, its VREF pad next to stage 1's VREF pad
    brief="cell.rfp",
    chains=(Chain("n", WN_PAIR, ("VPWR", Gate("VREF", pitch=0.92), "RT")),
            Chain("n", 0.42, ("D1", Gate("VREF"), "TA", TAIL, "VGND",
                              TAIL, "TA", Gate("RL"), "S1"), x0=2.07,
                  tabs=(("D1", "left"), ("S1", "right"))),
            Chain("p", WP_LOAD, ("D1", MIRROR, "VPWR", MIRROR, "S1"), x0=2.07,
                  tabs=(("D1", "left"), ("S1", "right"))),
            # replica: three stacked pair nfets, the first pitch wide so RL's
            # pad link (5.52 -> 6.44) keeps li1 spacing to the next pad
            Chain("n", WN_PAIR, ("RL", Gate("VPWR", pitch=0.92), "X2", HELD_ON, "X1", HELD_ON, "RT"),
                  x0=6.44),
            Chain("n", 0.42, ("RT", TAIL, "VGND", TAIL, "RT"), x0=9.43),
            Chain("p", WP_LOAD, ("RL", LOAD_G, "VPWR", CS, "RFP"), x0=6.44),
            Chain("n", 0.42, ("VGND", TAIL, "RFP"), x0=12.88)),
    wires=(Wire("D1", 1.84, N_MID, 1.84, P_MID),
           Wire("TA", 2.53, N_MID, 5.29, N_MID),
           Wire("S1", 5.98, N_MID, 5.98, P_MID),
           Wire("RL", 6.44, N_MID, 6.44, P_MID),
           Wire("RT", 8.74, N_MID, 12.19, N_MID)),
    links=(LiLink("RL", 6.44),),
    lis=(LiRect("VREF", 0.92, 1.745, 2.30, 1.915),             # the two VREF pads, along the pad row
         LiRect("VPWR", 0.375, 1.0, 0.545, 4.08),              # leak drain straight up to the rail
         LiRect("RFP", 9.805, 3.0, 9.975, 3.655),
         # held-on gates: pads joined along the pad row, then up into the
         # load's VPWR contact strip (which reaches the rail)
         LiRect("VPWR", 6.90, 1.745, 8.395, 1.915),
         LiRect("VPWR", 8.195, 1.745, 8.365, 2.60)),
    runs=(Met2Run("D1", TRACK, (1.84, 2.99, 4.83)),
          Met2Run("S1", TRACK, (5.98, 9.085)),
          Met2Run("RT", RT_Y, (1.38, 8.74)),
          Met2Run("RFP", RFP_Y, (9.89,))),
    drops=(Drop("RFP", 14.26, N_MID, RFP_Y),),
    inputs=("VREF",), drives=("RFP",), pin_x=(("VREF", 1.15),),
    notes="VREF (= VDD - swing) in, RFN in (track), RFP out on the met2 track",
)

# Both drawn, DRC/deck/LVS-clean, and within their limits at 5 and 10 uA at
# tt/ss/ff, but not at 20 uA: there the library gates' loads (0.79/1.0 pfet)
# cannot drop 0.40 V even with RFP at 0 V (thesis 5.3's negative-RFP problem;
# this single-supply cell cannot go below ground), so the swing grows
# (0.96 V tt) and, at VDD 1.62 V, the buffer's squeezed tail carries
# 0.87 (tt) / 0.77 (ss) of IREF.  The RFP loop also needs >= 100 fF on the
# RFP track (RFP is its dominant pole; 20-40 fF oscillate, measured).  See
# reports/mcml_bias.md.
CELLS = ()
DRAFTS = (RFN, RFP)
