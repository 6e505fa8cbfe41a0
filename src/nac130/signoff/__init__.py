"""Sign-off runners for SKY130 standard cells.

Each runner takes absolute paths plus a work directory, writes its scripts
and logs there, and returns a dataclass result with ``ok``, an error count,
details, the log path and the elapsed seconds.  All four tools (Magic,
netgen, the KLayout deck, ngspice) exit 0 on failure, so every runner
decides pass/fail only from positive evidence in the tool output.
"""

from nac130.signoff.tools import ToolError, kit_dir, pdk_root, run_tool, ToolRun, cpus
from nac130.signoff.magic import DrcResult, ExtractResult, drc, extract, subckt_ports
from nac130.signoff.klayout_deck import run_deck
from nac130.signoff.netgen import LvsResult, lvs
from nac130.signoff.ngspice import SimResult, model_lib_line, run

__all__ = [
    "ToolError", "ToolRun", "cpus", "kit_dir", "pdk_root", "run_tool",
    "DrcResult", "ExtractResult", "drc", "extract", "subckt_ports",
    "run_deck",
    "LvsResult", "lvs",
    "SimResult", "model_lib_line", "run",
]
