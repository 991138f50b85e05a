"""OpenSTA on a routed design at one Liberty corner: the final netlist, its SDC
and the RC extracted by OpenROAD (6_final.spef). Reports the worst setup and
hold slack, the worst path from a launch point (register clock pins, or the
clock port of a design whose dynamic stages start the evaluation) into a
register data pin (delay from the launch point's arrival to the data pin) and the
power at a fixed input activity. The full text reports are kept beside the
numbers (build/pnr/<design>/sta_<corner>.rpt)."""
import json
import re
import subprocess
from pathlib import Path

INPUT_ACTIVITY = 0.1     # toggles per clock cycle on every primary input (the same for every design)


class StaError(Exception):
    pass


TCL = """\
read_liberty {lib}
read_verilog {verilog}
link_design {top}
read_sdc {sdc}
{spef}
set capture {capture}
set launch {launch}
puts "@@JSON_REG"
if {{[llength $capture] && [llength $launch]}} {{ report_checks -path_delay max -from $launch -to $capture -format json }}
puts "@@JSON_ANY"
report_checks -path_delay max -format json
puts "@@TEXT"
if {{[llength $capture] && [llength $launch]}} {{
  report_checks -path_delay max -from $launch -to $capture -fields {{slew cap}} -digits 3
}}
report_checks -path_delay min -digits 3
puts "@@SLACK [sta::format_time [sta::worst_slack_cmd max] 6] [sta::format_time [sta::worst_slack_cmd min] 6]"
report_tns
set_power_activity -input -activity {activity}
puts "@@POWER"
report_power -digits 6
"""


def _path(check):
    src = check.get("source_path") or []
    if not src:
        return None
    # from the launching clock edge at the clock port (clock network and clock-to-output included)
    clk = check.get("source_clock_path") or src
    t0 = clk[0]["arrival"]
    stages = [p for p in src if p.get("instance")]
    return {"delay_ns": (check["data_arrival_time"] - t0) * 1e9, "slack_ns": check["slack"] * 1e9,
            "start": check["startpoint"], "end": check["endpoint"],
            "cells": len({p["instance"] for p in stages}), "clock": check.get("source_clock", "")}


def _json_after(text, tag):
    i = text.find(tag)
    if i < 0:
        return None
    body = text[i + len(tag):]
    j = body.find("{")
    if j < 0:
        return None
    dec = json.JSONDecoder()
    try:
        obj, _ = dec.raw_decode(body[j:])
    except json.JSONDecodeError:
        return None
    checks = obj.get("checks") or []
    return _path(checks[0]) if checks else None


def run(lib, verilog, sdc, top, out, spef=None, capture=None, launch=None):
    """-> dict with setup/hold slack, reg_path, any_path, power (W).
    capture: the register data pins ("inst/pin"); default all_registers -data_pins.
    launch: Tcl list of the path start points; default the registers' clock pins."""
    cap = "[get_pins {" + " ".join(capture) + "}]" if capture else "[all_registers -data_pins]"
    out = Path(out)
    tcl = out.with_suffix(".tcl")
    tcl.write_text(TCL.format(lib=lib, verilog=verilog, top=top, sdc=sdc,
                              spef=f"read_spef {spef}" if spef else "", activity=INPUT_ACTIVITY,
                              capture=cap, launch=launch or "[all_registers -clock_pins]"))
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    text = p.stdout + p.stderr
    out.write_text(text)
    m = re.search(r"@@SLACK (\S+) (\S+)", text)
    if p.returncode != 0 or not m:
        raise StaError(f"{tcl}: OpenSTA failed (see {out})")
    pw = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text.split("@@POWER")[-1], re.M)
    return {"setup_slack_ns": float(m.group(1)), "hold_slack_ns": float(m.group(2)),
            "reg_path": _json_after(text, "@@JSON_REG"), "any_path": _json_after(text, "@@JSON_ANY"),
            "power_w": float(pw.group(4)) if pw else None,
            "power_parts_w": [float(pw.group(k)) for k in (1, 2, 3)] if pw else None,
            "errors": [l for l in text.splitlines() if l.startswith("Error")], "report": out}


def capture_pins(verilog):
    """Data pins ("inst/pin") of the storage cells (kind latch or seq) of a
    structural netlist: the inputs other than the clock pin."""
    from .. import library
    specs = {n: library.get(n) for n in library.names()}
    pins = []
    for cell, inst in re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\(", Path(verilog).read_text(), re.M):
        s = specs.get(cell)
        if s is not None and s.kind in ("latch", "seq"):
            pins += [f"{inst}/{p}" for p, d in s.ports.items() if d == "input" and p != s.clock]
    return pins
