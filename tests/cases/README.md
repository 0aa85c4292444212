# Test cases

Every file below this folder, except this page, `make_cases.py` and the hand-written tables in `datasheet/`, is written by `make_cases.py`. Run it to rewrite them. The records are synthetic tones with known gains, errors and ripple, in the layout that ngspice's wrdata writes.
