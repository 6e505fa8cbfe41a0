"""Progress of a long flow on stderr: one line per finished cell (or stage) as
it finishes, and a summary.  Shared by the sign-off, characterisation and
block flows; never written into a report (the timings vary run to run)."""
from __future__ import annotations

import sys
import threading
import time
from collections.abc import Sequence


class Progress:
    """Thread-safe (pool workers report their own cells); `quiet` prints nothing.

    Used as a context manager: a start line on entry, the summary on exit, also
    when the flow stops on an error (the error prints after it)."""

    def __init__(self, flow: str, total: int, unit: str = "cells", quiet: bool = False, stream=None):
        self.flow, self.total, self.unit, self.quiet = flow, total, unit, quiet
        self.stream = stream
        self.passed: list[str] = []
        self.failed: list[str] = []
        self._parts: dict[str, dict[str, tuple[bool, float]]] = {}
        self._lock = threading.Lock()
        self._t0 = time.monotonic()

    def _say(self, text: str) -> None:
        if not self.quiet:
            # stderr looked up at print time, so a redirected or captured stderr gets it
            print(f"{self.flow}: {text}", file=self.stream or sys.stderr, flush=True)

    def __enter__(self) -> Progress:
        self._t0 = time.monotonic()
        self._say(f"{self.total} {self.unit} to run")
        return self

    def __exit__(self, *exc) -> None:
        self.summary()

    def done(self, name: str, seconds: float, passed: Sequence[str] = (), failed: Sequence[str] = (),
             ok: bool | None = None) -> None:
        """`name` finished; `passed` / `failed` name its stages (left out when empty).
        Its verdict is `ok`, or no failed stage when `ok` is not given."""
        ok = not failed if ok is None else ok
        with self._lock:
            (self.passed if ok else self.failed).append(name)
            line = f"[{len(self.passed) + len(self.failed)}/{self.total}] {name} " \
                   f"{'pass' if ok else 'FAIL'} {seconds:.1f} s"
            if passed:
                line += "  pass: " + " ".join(passed)
            if failed:
                line += "  fail: " + " ".join(failed)
            self._say(line)

    def part(self, name: str, stage: str, ok: bool, seconds: float, stages: Sequence[str]) -> None:
        """One of `stages` of `name` finished (they may run in parallel); the
        line of `name` prints once all have, stages in the order of `stages`,
        with their seconds summed."""
        with self._lock:
            got = self._parts.setdefault(name, {})
            got[stage] = (ok, seconds)
            if set(got) != set(stages):
                return
        self.done(name, sum(s for _, s in got.values()),
                  [s for s in stages if got[s][0]], [s for s in stages if not got[s][0]])

    def summary(self) -> None:
        with self._lock:
            p, f = len(self.passed), len(self.failed)
            rest = self.total - p - f
            self._say(f"{p} passed, {f} failed" + (f", {rest} not run" if rest > 0 else "") +
                      f" of {self.total} {self.unit} in {time.monotonic() - self._t0:.1f} s" +
                      (f"; failed: {' '.join(self.failed)}" if self.failed else ""))
