"""An independent check of the committed Liberty: benches that share nothing with the
characterisers (iris_entropy.rowcells.liberty, iris_entropy.blocks.liberty) beyond reading
the Liberty file.  Its own Magic extraction of every row cell, its own decks measured
with ngspice ``.meas`` statements, its own Liberty reader; every entry type at one table
point or more per corner, the worst side-input state for each; compared through
iris_entropy.verify.limits.

``python -m iris_entropy.libcheck`` writes reports/liberty_check.md (every row corner);
tests/test_liberty_check.py runs typ and slow.
"""
