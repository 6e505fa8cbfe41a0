"""CMOS <-> MCML converters (thesis 5.7, figure 5.7a).

C2M: a CMOS inverter makes the complement of the full-swing input and an MCML
pair (RFP loads, RFN tail, the library's buffer sizes) steers the tail current
by A and its complement: MCML pairs accept any differential input larger than
the swing, so the outputs sit at the library's levels.

M2C: a differential-to-single-ended amplifier (nmos pair on A / A_N, RFN tail,
pmos mirror load), a pmos common-source stage with an RFN current-sink load
that takes the amplifier's output (which cannot fall below the pair's source,
~1 V) to a near-rail level, and a CMOS inverter for sharp full-swing edges.
"""
from ..mcml_tree import L_LOAD, LOAD_PITCH, WP_LOAD
from ..spec import CellSpec, Chain, Gate, LiLink, LiRect, Met2Run, Wire

TAIL = Gate("RFN", l=1.0)              # the MCML buffer's tail halves (2 x 0.42/1.0)
LOAD = Gate("RFP", l=L_LOAD, pitch=LOAD_PITCH)  # the MCML buffer's loads
WN, WP = 0.42, 0.79                    # MCML pair width; the m2c amplifier's pfets (as wide as the loads)
CWN, CWP = 0.65, 0.96                  # CMOS inverter (as nac130_inv_1)
N_MID, P_MID = 1.00, 2.855
C_NMID, C_PMID = 1.115, 2.77
TRACK = 1.87                           # met1/met2 track over the signal gate pads

# Inverter at the left (A -> AB); the pair's AB gate next to it so the
# complement joins by an li1 link; A reaches the far pair gate on met2 so no
# met1 crosses the output wires.
DX = 0.46                              # pair offset from the inverter
C2M = CellSpec(
    "nac130_mcml_c2m_1", "converter",
    brief="cell.c2m",
    chains=(Chain("n", CWN, ("VGND", Gate("A"), "AB"), tabs=(("AB", "right"),)),
            Chain("p", CWP, ("VPWR", Gate("A"), "AB"), tabs=(("AB", "right"),)),
            Chain("n", WN, ("Z", Gate("AB"), "TAIL", TAIL, "VGND", TAIL, "TAIL", Gate("A"), "Z_N"),
                  x0=1.84 + DX, tabs=(("Z", "left"), ("Z_N", "right"))),
            Chain("p", WP_LOAD, ("Z", LOAD, "VPWR", LOAD, "Z_N"), x0=1.84 + DX,
                  tabs=(("Z", "left"), ("Z_N", "right")))),
    wires=(Wire("TAIL", 2.30 + DX, N_MID, 5.06 + DX, N_MID),
           Wire("Z", 1.61 + DX, N_MID, 1.61 + DX, P_MID),
           Wire("Z_N", 5.75 + DX, N_MID, 5.75 + DX, P_MID)),
    links=(LiLink("AB", 1.15),),
    # AB joins n and p on li1 (no AB met1 beside Z's wire); the A pad's li1
    # reaches under Z_N's wire as the AB link does under Z's, so Z and Z_N
    # carry alike input coupling (naclint differential)
    lis=(LiRect("AB", 1.065, 0.95, 1.235, 2.85), LiRect("A", 5.125 + DX, 1.745, 5.835 + DX, 1.955)),
    runs=(Met2Run("A", TRACK, (0.69, 5.29 + DX)),),
    inputs=("A",), outputs=("Z", "Z_N"), pin_x=(("A", 0.23),),
    pairs=(("Z", "Z_N"),),
    verilog="assign Z = A; assign Z_N = ~A;",
    notes="CMOS in, MCML out",
)

MIRROR = Gate("D1", l=0.5, pitch=1.84)   # pmos mirror, drains under the pair's drains
SINK = Gate("RFN", l=1.0)                  # common-source load: 2 x 0.42/1.0, ~10 uA

M2C = CellSpec(
    "nac130_mcml_m2c_1", "converter",
    brief="cell.m2c",
    chains=(Chain("n", WN, ("D1", Gate("A"), "TAIL", TAIL, "VGND", TAIL, "TAIL", Gate("A_N"), "O1"),
                  tabs=(("D1", "left"), ("O1", "right"))),
            Chain("p", WP, ("D1", MIRROR, "VPWR", MIRROR, "O1"), tabs=(("D1", "left"), ("O1", "right"))),
            Chain("p", WP, ("VPWR", Gate("O1"), "O2"), x0=5.98),
            Chain("n", WN, ("VGND", SINK, "O2", SINK, "VGND", Gate("O2"), "Z"), x0=5.06,
                  tabs=(("Z", "right"),)),
            Chain("p", 0.84, ("VPWR", Gate("O2"), "Z"), x0=7.82, tabs=(("Z", "right"),))),
    wires=(Wire("D1", 0.23, N_MID, 0.23, P_MID),
           Wire("TAIL", 0.92, N_MID, 3.68, N_MID),
           Wire("O1", 4.37, N_MID, 4.37, P_MID),
           Wire("O2", 6.44, N_MID, 6.44, P_MID),
           Wire("O2", 6.44, TRACK, 8.05, TRACK),
           Wire("Z", 8.51, N_MID, 8.51, P_MID)),
    links=(LiLink("O1", 4.37),),
    runs=(Met2Run("D1", TRACK, (0.23, 1.38, 3.22)),),
    inputs=("A", "A_N"), outputs=("Z",),
    pairs=(("A", "A_N"),),
    verilog="assign Z = A;",
    notes="MCML in, CMOS out",
)

CELLS = (C2M, M2C)
DRAFTS = ()
