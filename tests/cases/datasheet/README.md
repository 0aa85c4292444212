# Datasheet cases

The files in this folder are written by hand, not by `make_cases.py`. `values.csv` is laid out as `signoff` writes `spec/values.csv`, with figures near those of a real run. `garbled.csv` has a value that is not a number, and `short.csv` a line with a field missing.
