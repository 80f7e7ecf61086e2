# Drift study test inputs

`generate.py` writes every `.csv` file here from the sweeps of `tests/cases/drift/good`. `good.csv` is the table that the drift post-processing writes for those sweeps, and each other file is that table garbled in one way, named by the file.
