"""Checks, one module each. Each exposes ID, BRIEF (the project brief rows it builds)
and run(ctx) -> list[Finding]."""
from . import abutment, bias, differential, offgrid, pin_access, views, wells

ALL = {m.ID: m for m in (abutment, wells, offgrid, pin_access, views, differential, bias)}
