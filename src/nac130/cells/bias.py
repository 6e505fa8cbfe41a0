"""Bias cells (issue 4)."""
CELLS = ()
DRAFTS = ()
