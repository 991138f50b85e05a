"""Critical charge per drain node (use case 2).

A charge-injection bench puts a double-exponential current pulse on every drain
node of every cell (n-drain strikes on nodes at 1, p-drain strikes on nodes at
0), in every relevant logic state, and bisects the injected charge to the
critical charge Qcrit at which the cell upsets. One ngspice session per corner
drives all of it through the control language (alter + while loops).

Modules: config (rule-table values), netlist (DUT netlist, drain nodes, keeper
removal), states (input sequences per cell kind, from the Verilog model),
deck (circuit files + control script, templates *.tmpl beside it),
session (runs ngspice, parses RES lines), spacing (layout distances),
keeper (the keeper-removed check), report (reports/qcrit.md), run (driver).

usage: python -m zunatally.qcrit [--corners typ,slow] [--report PATH] [--no-report] [cell ...]
"""
