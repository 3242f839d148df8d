# Datasheet table case

A small values.csv of a sign-off run with its configuration, written for the
tests of scripts/datasheet_table.py. The run folders hold only the heads of
their cells.spice, which name the cells that a bench simulated as extracted.
The figures are typed in, close to a CI run's but not copied from one.
