"""charlib: NLDM characterisation of nac130 cells with ngspice on Magic
parasitic-extracted netlists, and the Liberty writer/reader around it.

    python -m nac130.charlib            # lib/nac130_tt.lib and lib/nac130_ss.lib
    python -m nac130.charlib.compare_hd # reports/compare_hd.md
"""


class CharError(RuntimeError):
    """A characterisation step failed; the message is one line naming the cause."""

