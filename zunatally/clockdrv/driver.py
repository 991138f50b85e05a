"""The self-timed clock driver block (seed 000, Fig. 6) for a NORA tree of S stages,
as a SPICE subcircuit of library cells and as a structural Verilog module.

    AE --[zt_dice_latch D, CK=RUN]-- en --+------------------ A [zt_pgnand2] Y -- pn
                                          +-- delay chain --- B
    pn --[zt_ckinv_up]-- CLK1 --[zt_ckinv_dn]-- CLK2 --[zt_ckinv_up]-- CLK3 ... CLKS -- OLE

- The D-latch (transparent while RUN=1) passes AE with the D->Q delay of the cell
  the input register is built from, so Clk1 follows the register outputs; RUN=0
  freezes it, and whatever level it holds, the pulse generator then keeps every
  clock in precharge.
- The pulse generator turns each rising edge of en into an evaluate pulse whose width
  is set by the delay chain (an odd number of clock inverters whose slow edges make
  the pulse), not by the AE duty cycle.
- Odd clocks feed n-type stages (CK: evaluate on rising), even ones p-type stages
  (CKN: evaluate on falling). Each inverter's fast edge is the next stage's evaluate
  edge, its slow edge the precharge edge, so the stages precharge one after another.
- OLE (output latch enable) falls when the final carries are valid: the output latches
  (transparent while OLE=1) close on that edge. It comes from CLKS through `ole_slow`
  clock inverters turned round, so that their slow edges carry the evaluate edge (and
  one more, fast, when needed so that OLE always falls at evaluate): the clock chain's
  lightly loaded last stages run ahead of the NORA data, and the latches need a setup
  time, so OLE is held back by a delay, not a tracking replica (reports/clockdrv.md
  gives its position against the carries at every corner).

`early` maps a clock index to a cell that replaces its inverter (used to show that
the per-stage proof catches a stage whose precharge edge comes too early).
"""
UP, DN, NAND, LATCH = "zt_ckinv_up", "zt_ckinv_dn", "zt_pgnand2", "zt_dice_latch"
PORTS = {LATCH: ("D", "CK", "Q"), UP: ("A", "Y"), DN: ("A", "Y"), NAND: ("A", "B", "Y")}


class DriverError(Exception):
    pass


def name(stages):
    return f"zt_clkdrv{stages}"


def clock_nets(stages):
    return [f"CLK{k}" for k in range(1, stages + 1)] + ["OLE"]


def ole_chain(stages, ole_slow):
    """Cells from CLKS to OLE: ole_slow inverters that pass the evaluate edge on their
    slow side, then one fast one when needed so that OLE falls at evaluate."""
    if ole_slow < 1:
        raise DriverError(f"clock driver: ole_slow={ole_slow} must be >= 1")
    rising = stages % 2 == 1              # CLKS rises at evaluate when stage S is n-type
    n = ole_slow + (0 if (ole_slow % 2 == 1) == rising else 1)
    out = []
    for j in range(n):
        slow = j < ole_slow
        # input rising -> output falls: slow fall is UP's, fast fall DN's; input falling: the reverse
        out.append((UP if slow else DN) if rising else (DN if slow else UP))
        rising = not rising
    return out


def instances(stages, chain, early=None, ole_slow=1):
    """[(instance, cell, {port: net})] of the block; nets are block-local names."""
    if stages < 1:
        raise DriverError(f"clock driver: stages={stages} must be >= 1")
    if chain < 1 or chain % 2 == 0:
        raise DriverError(f"clock driver: delay chain of {chain} inverters must be odd and >= 1")
    early = early or {}
    out = [("XLAT", LATCH, {"D": "AE", "CK": "RUN", "Q": "en"})]
    prev = "en"
    for k in range(1, chain + 1):
        # slow edges in the pulse direction: en rises, d1 falls (UP's slow edge), d2 rises (DN's)...
        cell = UP if k % 2 else DN
        nxt = "enb" if k == chain else f"d{k}"
        out.append((f"XDLY{k}", cell, {"A": prev, "Y": nxt}))
        prev = nxt
    out.append(("XPG", NAND, {"A": "en", "B": "enb", "Y": "pn"}))
    prev = "pn"
    for k in range(1, stages + 1):
        cell = UP if k % 2 else DN       # CLK1 rises fast from pn falling
        cell = early.get(k, cell)
        out.append((f"XCK{k}", cell, {"A": prev, "Y": f"CLK{k}"}))
        prev = f"CLK{k}"
    chain_ole = ole_chain(stages, ole_slow)
    for j, cell in enumerate(chain_ole, 1):
        nxt = "OLE" if j == len(chain_ole) else f"o{j}"
        out.append((f"XOL{j}", cell, {"A": prev, "Y": nxt}))
        prev = nxt
    return out


def spice(stages, chain, netlists, early=None, subckt=None, ole_slow=1):
    """Subcircuit text; netlists: cell -> port order of its subckt (schematic or extracted)."""
    subckt = subckt or name(stages)
    ports = ["AE", "RUN"] + clock_nets(stages) + ["VDD", "VSS"]
    lines = [f"* {subckt}: self-timed clock driver for {stages} NORA stages (zunatally/clockdrv/driver.py)",
             f".SUBCKT {subckt} {' '.join(ports)}"]
    for inst, cell, conn in instances(stages, chain, early, ole_slow):
        nets = dict(conn, VDD="VDD", VSS="VSS")
        order = netlists[cell]
        missing = [p for p in order if p not in nets]
        if missing:
            raise DriverError(f"{cell}: ports {missing} of its netlist are not connected by the block")
        lines.append(f"{inst} {' '.join(nets[p] for p in order)} {cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def verilog(stages, chain, early=None, ole_slow=1):
    """Structural Verilog of the block (cells as instances, no power pins) for P&R."""
    mod = name(stages)
    clocks = clock_nets(stages)
    inner = sorted({n for _, _, c in instances(stages, chain, early, ole_slow) for n in c.values()}
                   - {"AE", "RUN"} - set(clocks))
    lines = [f"// {mod}: self-timed clock driver for {stages} NORA stages, delay chain of {chain}, OLE slow stages {ole_slow}.",
             "// Generated by zunatally/clockdrv/driver.py; regenerate with `make clockdrv`.",
             f"module {mod} (input AE, input RUN, {', '.join('output ' + c for c in clocks)});",
             f"  wire {', '.join(inner)};"]
    for inst, cell, conn in instances(stages, chain, early, ole_slow):
        pins = ", ".join(f".{p}({conn[p]})" for p in PORTS.get(cell, tuple(conn)))
        lines.append(f"  {cell} {inst[1:].lower()} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
