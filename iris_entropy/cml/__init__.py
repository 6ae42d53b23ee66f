"""HBT CML cells at circuit level (project issue #4).

Modules: ``design`` (supply, bias and sizing targets, input checks), ``rppd``
(resistor sizing from kit values), ``netlist`` (CDL files, the keep-alive
template, CDL -> ngspice), ``benches`` (the spice/hbt benches and their
measurements), ``mutations`` (damaged copies for the tests), ``report``
(``python -m iris_entropy.cml.report`` writes reports/hbt_core.md).
"""
