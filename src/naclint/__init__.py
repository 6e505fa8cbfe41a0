"""naclint: a standard-cell library QA kit (readers, kit rules, checks, CLI).

Units: micrometres (um) everywhere in the public API; geometry is held as
klayout.db integer shapes in database units of `model.DBU` um.
"""
__all__ = ["model", "rules", "runner"]
