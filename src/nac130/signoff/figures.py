"""Figures judged against a stated limit, by id.

The judges (benches, mcml_figures, seq_bench, bias_bench) note every point
that misses a limit under the figure's id, beside the problem text they
report; the sign-off stage keeps them apart from other problems (a wrong
logic level, a missing measurement), and the figure tests compare them with
the unmet list (tech/unmet.toml, `nac130.signoff.unmet`).  A point is named by what
was measured: cell, corner and arc or operating point.
"""
from __future__ import annotations

# id -> what is judged, and against which limit of the template
FIGURES: dict[str, str] = {
    "figure.swing": "MCML differential output swing >= [mcml] swing_min, after extraction",
    "figure.skew": "|tp(OUT) - tp(OUTB)| / mean <= [mcml] skew_tolerance on each single-input arc, "
                   "rise and fall",
    "figure.gain": "DC gain at the switching point (hold-loop gain for clocked cells) >= [mcml] gain_min",
    "figure.swing_ratio": "output swing / input swing >= [mcml] swing_ratio_min",
    "figure.slope_ratio": "10-90 % time / tp <= [mcml] slope_ratio_max on every timed edge",
    "figure.bias_dc": "bias cells: tail / IREF within [bias_cells] match_tol and each gate's swing within "
                      "[bias_cells] swing_band of the target, over every IREF and supply, at every corner",
}

class Fails:
    """Points past their figure's limit, noted by the judges as they report them."""

    def __init__(self) -> None:
        self.points: dict[str, dict[str, float]] = {}    # figure id -> {point: measured value}
        self.texts: set[str] = set()                     # the problem texts these points gave

    def note(self, figure: str, point: str, value: float, text: str) -> str:
        """Record that `point` of `figure` measured `value`, past its limit, and
        return the problem `text` (the judge reports it as before).  A point
        noted twice keeps the later value: judges note the worst last."""
        if figure not in FIGURES:
            raise KeyError(f"unknown figure id {figure!r}; known: {', '.join(FIGURES)}")
        self.points.setdefault(figure, {})[point] = value
        self.texts.add(text)
        return text

    def named(self, prefix: str) -> dict[str, dict[str, float]]:
        """The points, each name led by `prefix` (cell and corner)."""
        return {f: {f"{prefix} {p}": v for p, v in pts.items()} for f, pts in self.points.items()}

    def others(self, problems: list[str]) -> list[str]:
        """The problems that are not a figure past its limit."""
        return [p for p in problems if p not in self.texts]


def note(fails: Fails | None, figure: str, point: str, value: float, text: str) -> str:
    """`fails.note(...)` when the caller keeps figures apart, else just `text`."""
    return fails.note(figure, point, value, text) if fails is not None else text
