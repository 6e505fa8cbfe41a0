"""Characterisation settings: corners, table indices and bench timing.

Units: time ns, capacitance pF, voltage V, temperature C (Liberty units of
the library: 1ns, 1pF, 1V, 1nW, 1mA, 1kohm).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # Liberty file suffix and operating_conditions name
    process: str       # ngspice model section of sky130.lib.spice
    vdd: float         # V
    temp: float        # C


# ss is characterised where the library is signed off (the template holds
# 25 C at every corner; bias from the bias cells' DC point at each corner).
CORNERS: dict[str, Corner] = {
    "tt": Corner("tt_025C_1v80", "tt", 1.80, 25.0),
    "ss": Corner("ss_025C_1v80", "ss", 1.80, 25.0),
}


@dataclass(frozen=True)
class Tables:
    """NLDM indices of one cell family and the bench timing that fits them."""

    slews: tuple[float, ...]   # ns, input transition 20-80 % of the input's own swing
    loads: tuple[float, ...]   # pF, on every output (both outputs of an MCML pair)
    t_edge: float              # ns, time of the first input edge
    t_settle: float            # ns, from an edge to the settled level (> 5 tau at max load)
    tstep: float               # ns, maximum internal time step


TABLES: dict[str, Tables] = {
    "cmos": Tables(slews=(0.02, 0.1, 0.4), loads=(0.001, 0.005, 0.02), t_edge=0.5,
                   t_settle=3.0, tstep=0.002),
    # 10 uA into a 40 kohm load (0.4 V): tau = 0.8 ns at 20 fF
    "mcml": Tables(slews=(0.05, 0.2, 0.8), loads=(0.001, 0.005, 0.02), t_edge=0.5,
                   t_settle=8.0, tstep=0.005),
    # CMOS <-> MCML converters: MCML-speed outputs (c2m) or the m2c amplifier's ~1 ns
    "converter": Tables(slews=(0.05, 0.2, 0.8), loads=(0.001, 0.005, 0.02), t_edge=0.5,
                        t_settle=8.0, tstep=0.005),
}

# slew thresholds (fraction of each signal's own swing) and the delay threshold
SLEW_LO, SLEW_HI, DELAY_TH = 0.2, 0.8, 0.5
# tolerance of the regeneration check: relative, per number (see README/report)
REGEN_RTOL = 1e-3
