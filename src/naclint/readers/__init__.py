"""Readers: each turns one file format into `naclint.model` objects or raises InputError."""

BRIEF = ("check.readers",)
