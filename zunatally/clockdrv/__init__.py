"""Self-timed clock driver with wave-pipelined precharge (issue 9, use case 3).

tree.py      the NORA carry tree the driver clocks (n bits, log2 n + 2 stages)
driver.py    the clock-driver block: SPICE subcircuit and structural Verilog
netlists.py  cell netlists (extracted or schematic) for the benches
bench.py     one ngspice session: register, driver, tree, output latches
edges.py     clock and data edge times; waves.py reads ngspice output
proof.py     per-stage proof: precharge clock after the stage's inputs precharged
delays.py    clock evaluate-edge delays beside the NORA stage delays
shortcircuit.py  short-circuit charge in precharge, fixed versus staggered timing
report.py    reports/clockdrv.md; run.py the driver (`make clockdrv`)
"""
