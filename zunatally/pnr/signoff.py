"""Checks of one routed design: detailed-route DRC count (0), no router
warning/error (pin access among them), every netlist instance placed, GDS merge
clean, the kit's DRC (--no_density) on the merged GDS, the kit's LVS
(--run_mode=deep) against the routed netlist's CDL, OpenSTA at every corner.
Every verdict is read from the tools' own reports and logs."""
import json
import re
from pathlib import Path

from ..checks import drc, lvs
from . import cdl, sta


def netlist_instances(netlist):
    counts = {}
    for cell in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", Path(netlist).read_text(), re.M):
        if cell not in ("module", "input", "output", "wire", "assign"):
            counts[cell] = counts.get(cell, 0) + 1
    return counts


def instances_kept(run):
    """Every instance of the input netlist is in the routed DEF (fillers and
    CTS buffers may be added, nothing may disappear or change master)."""
    want = netlist_instances(run.netlist)
    have = run.placed_instances()
    lost = {c: n - have.get(c, 0) for c, n in want.items() if have.get(c, 0) < n}
    return not lost, lost


def check(run, views, platform_dir, corners=("typ", "slow"), say=print):
    """-> result dict (also written to build/pnr/<design>/result.json)."""
    d = run.d.name
    res = {"design": d, "instances": run.instances, "die": run.die, "core": run.core,
           "core_area_um2": run.core_area(), "times_s": dict(run.times)}
    res["route_violations"] = run.route_violations()
    res["router_messages"] = run.router_messages()
    ok, lost = instances_kept(run)
    res["instances_kept"], res["instances_lost"] = ok, lost
    res["masters"] = run.placed_instances()
    merge_ok, merge_log = run.merge_ok()
    res["merge_ok"] = merge_ok
    gds = run.final("gds")
    res["gds"] = str(gds)
    say(f"  {d}: kit DRC on {gds.name} ...", flush=True)
    r = drc.run(gds, run.work / "kit_drc", topcell=run.d.top)
    res["drc"] = {"ok": r["ok"], "errors": r["errors"], "rules": r.get("rules", []), "note": r.get("note", "")}
    say(f"  {d}: CDL of the routed netlist, kit LVS ...", flush=True)
    net = cdl.write(run.final("odb"), Path(platform_dir) / "zuna_tally.cdl", run.work / "lvs" / f"{run.d.top}.cdl")
    res["cdl"] = str(net)
    r = lvs.run(gds, net, run.work / "kit_lvs", run.d.top)
    res["lvs"] = r["verdict"]
    res["sta"] = {}
    capture = sta.capture_pins(run.final("v"))
    for c in corners:
        say(f"  {d}: OpenSTA {c} ...", flush=True)
        res["sta"][c] = sta.run(views[c], run.final("v"), run.final("sdc"), run.d.top,
                                run.work / f"sta_{c}.rpt", run.final("spef"), capture, run.d.launch)
        res["sta"][c]["report"] = str(res["sta"][c]["report"])
    res["ok"] = (res["route_violations"] == 0 and not res["router_messages"] and ok and merge_ok
                 and res["drc"]["ok"] and res["lvs"] == "match"
                 and all(not s["errors"] for s in res["sta"].values()))
    (run.work / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res
