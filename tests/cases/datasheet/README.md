# Datasheet cases

The files in this folder are written by hand, not by `make_cases.py`. `values.csv` is laid out as `signoff` writes `spec/values.csv`, with figures near those of a real run. `garbled.csv` has a value that is not a number, and `short.csv` a line with a field missing.

The folders under `records/` are run folders with a `record.json` as `tools/datasheet.py runs` writes it. `clean` and `dirty` are good records of a clean and a modified tree, `elsewhere` names another folder in its command, `garbled` gives its exit status as text, and `none` has no record. `lo/` is a lo_drive run at 915 MHz, cut down to its values and the printed lines of one point's `run.log`.

`linearity/results.csv` is laid out as `make linearity` writes it, with figures near those of a real run and a made-up commit.
