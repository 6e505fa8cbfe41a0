"""CMOS cells for the digital edge of a block: inverter, buffer, tie-high, tie-low.

Contact columns sit on 0.23 um steps from x=0.46, so minimum-length gates land
on the li1 x-tracks (0.23 + 0.46k) and outputs reach a track with a tab.
"""
from ..spec import CellSpec, Chain, Gate, LiLink, Wire

# row mid-heights where vertical output wires meet the diffusion contacts (um)
N_MID, P_MID, PAD = 1.115, 2.77, 1.83
WN, WP = 0.65, 0.96

INV = CellSpec(
    "nac130_inv_1", "cmos",
    brief="cell.inv",
    chains=(Chain("n", WN, ("VGND", Gate("A"), "Y"), tabs=(("Y", "right"),)),
            Chain("p", WP, ("VPWR", Gate("A"), "Y"), tabs=(("Y", "right"),))),
    wires=(Wire("Y", 1.15, N_MID, 1.15, P_MID),),
    inputs=("A",), outputs=("Y",), pin_x=(("A", 0.23),),
    verilog="assign Y = ~A;",
)

BUF = CellSpec(
    "nac130_buf_1", "cmos",
    brief="cell.buf",
    chains=(Chain("n", WN, ("VGND", Gate("A"), "Y1"), tabs=(("Y1", "right"),)),
            Chain("n", WN, ("VGND", Gate("Y1"), "X"), x0=1.61, tabs=(("X", "right"),)),
            Chain("p", WP, ("VPWR", Gate("A"), "Y1"), tabs=(("Y1", "right"),)),
            Chain("p", WP, ("VPWR", Gate("Y1"), "X"), x0=1.61, tabs=(("X", "right"),))),
    wires=(Wire("Y1", 1.15, N_MID, 1.15, P_MID), Wire("X", 2.30, N_MID, 2.30, P_MID)),
    links=(LiLink("Y1", 1.15),),
    inputs=("A",), outputs=("X",), pin_x=(("A", 0.23),),
    verilog="assign X = A;",
)

# Tie cells: the output drives only the gate of the opposite device, so no
# gate of a block ever connects straight to a rail.
TIEHI = CellSpec(
    "nac130_tiehi_1", "cmos",
    brief="cell.tie",
    chains=(Chain("n", 0.42, ("VGND", Gate("HI"), "N"), tabs=(("N", "right"),)),
            Chain("p", 0.42, ("VPWR", Gate("N"), "HI"), x0=1.38, tabs=(("HI", "right"),))),
    wires=(Wire("N", 1.15, 1.0, 1.15, PAD),
           Wire("HI", 2.07, 3.04, 2.07, 2.36), Wire("HI", 2.07, 2.36, 0.69, 2.36),
           Wire("HI", 0.69, 2.36, 0.69, PAD)),
    links=(LiLink("N", 1.15),),
    outputs=("HI",),
    verilog="assign HI = 1'b1;",
)

TIELO = CellSpec(
    "nac130_tielo_1", "cmos",
    brief="cell.tie",
    chains=(Chain("n", 0.42, ("VGND", Gate("N"), "LO"), x0=1.38, tabs=(("LO", "right"),)),
            Chain("p", 0.42, ("VPWR", Gate("LO"), "N"), tabs=(("N", "right"),))),
    wires=(Wire("N", 1.15, 3.04, 1.15, PAD),
           Wire("LO", 2.07, 1.0, 2.07, 1.36), Wire("LO", 2.07, 1.36, 0.69, 1.36),
           Wire("LO", 0.69, 1.36, 0.69, PAD)),
    links=(LiLink("N", 1.15),),
    outputs=("LO",),
    verilog="assign LO = 1'b0;",
)

CELLS = (INV, BUF, TIEHI, TIELO)
