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

CELLS = (BUF,)
