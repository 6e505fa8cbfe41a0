"""Bias cells of an MCML row (thesis 5.3, 5.4; paper figure 3).  They drive
the row's met2 bias tracks, so every gate abutted in the row gets RFN and RFP
by abutment.  `drives` names the track a cell drives (its LEF pin is an
output; the sign-off flow picks its DC test by it); a pin that is a bias net
itself is declared in `ties` (naclint reads it from the registry).

RFN: a current mirror's input half.  The reference current IREF flows into
two diode-connected nfets cut exactly like an MCML gate's tail (2 x 0.42/1.0):
the gate voltage they settle at is RFN, so each gate's tail mirrors IREF 1:1.
"""
from ..spec import CellSpec, Chain, Drop, Gate, LiLink, LiRect, Met2Run, Wire

N_MID = 1.00
TRACK = 1.87
DIODE = Gate("IREF", l=1.0)       # the tail's half device, diode-connected
TAIL = Gate("RFN", l=1.0)         # an MCML gate's tail half (2 x 0.42/1.0 ~ 10 uA)

RFN = CellSpec(
    "nac130_mcml_rfn_1", "bias",
    chains=(Chain("n", 0.42, ("IREF", DIODE, "VGND", DIODE, "IREF")),),
    wires=(Wire("IREF", 0.46, N_MID, 3.22, N_MID),),
    links=(LiLink("IREF", 2.53),),
    lis=(LiRect("IREF", 2.415, 0.85, 2.645, 1.90),),   # gate pads down to the drains' met1
    drops=(Drop("IREF", 0.46, 0.51, N_MID),),      # IREF is the RFN track
    inputs=("IREF",), drives=("RFN",), ties=(("IREF", "RFN"),),
    notes="IREF in (sunk to VGND), RFN out on the met2 track",
)

# RFP: the variable swing controller (thesis 5.3, paper fig. 3).  A replica
# half-gate (load on RFP, a pair nfet held on by VPWR, the tail on RFN) gives
# RL, the low output level a gate has at this bias.  A two-stage amplifier
# forces RL = VREF (= VDD - swing, supplied on the VREF pin):
#   stage 1, nmos pair (VREF on the mirror's diode side, RL on the output
#   side, RFN tail, pmos mirror) -> S1;
#   stage 2, pmos common source on S1 with an RFN current sink -> RFP,
# which must reach ~0.2 V, below what a one-stage nmos-input amplifier gives.
# RL above VREF (swing too small) lowers S1, turns the stage-2 pfet on
# harder, raises RFP, weakens the replica load and pulls RL back down.
MIRROR = Gate("D1", l=0.5, pitch=1.84)
# stage 2 pfet cut like the mirror's and biased by one tail half (half the
# stage-1 tail): at balance its Vsg equals the diode's, so S1 = D1 and the
# amplifier has no systematic offset
CS = Gate("S1", l=0.5)
P_MID = 2.855
RFP_Y = 3.57

RFP = CellSpec(
    "nac130_mcml_rfp_1", "bias",
    chains=(Chain("n", 0.42, ("D1", Gate("VREF"), "TA", TAIL, "VGND",
                              TAIL, "TA", Gate("RL"), "S1"),
                  tabs=(("D1", "left"), ("S1", "right"))),
            Chain("p", 0.79, ("D1", MIRROR, "VPWR", MIRROR, "S1"),
                  tabs=(("D1", "left"), ("S1", "right"))),
            Chain("n", 0.42, ("RL", Gate("VPWR", pitch=0.92), "RT", TAIL, "VGND", TAIL, "RT"),
                  x0=4.83),
            Chain("p", 0.79, ("RL", Gate("RFP", l=1.0, pitch=1.84), "VPWR", CS, "RFP"), x0=4.83),
            Chain("n", 0.42, ("VGND", TAIL, "RFP"), x0=9.20)),
    wires=(Wire("D1", 0.23, N_MID, 0.23, P_MID),
           Wire("TA", 0.92, N_MID, 3.68, N_MID),
           Wire("S1", 4.37, N_MID, 4.37, P_MID),
           Wire("RL", 4.83, N_MID, 4.83, P_MID),
           Wire("VPWR", 5.29, TRACK, 5.29, 4.08),     # replica pair nfet held on, as a gate's high input
           Wire("RT", 5.75, N_MID, 8.51, N_MID)),
    links=(LiLink("RL", 4.83),),
    lis=(LiRect("RFP", 7.505, 3.0, 7.675, 3.655),),
    runs=(Met2Run("D1", TRACK, (0.23, 1.38, 3.22)),
          Met2Run("S1", TRACK, (4.37, 7.13)),
          Met2Run("RFP", RFP_Y, (7.59,))),
    drops=(Drop("RFP", 10.58, N_MID, RFP_Y),),
    inputs=("VREF",), drives=("RFP",),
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
