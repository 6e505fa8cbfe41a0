Small inputs for naclint's reader and bad-input tests (tests/test_naclint_*.py).
Damaged libraries are generated at test time from the clean library by
`python -m naclint.damage` (src/naclint/damage.py); nothing here is a kit file.
