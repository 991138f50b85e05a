"""Post-extraction equivalence: every cell's extracted netlist in ngspice
against its Verilog model, at the corners of equiv.corners (rule table).

python -m zunatally.equiv [-j N] [--corners typ,slow] [--report reports/extracted.md] [cell ...]
"""
