"""Place and route (issue 7, items 5-6): the generated zuna_tally ORFS platform,
counter8 and the every-cell block routed with 0 DRC violations in OpenROAD and
no router (pin access) warning, every instance kept, the merged GDS clean in
the kit's DRC (--no_density) and matching the routed netlist in the kit's LVS
(--run_mode=deep), OpenSTA at typ and slow. The same code as `make pnr`
(zunatally.pnr.__main__.run_design), full flow down to the merged GDS.
Damaged copies must make each check fail."""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from zunatally import library, rules
from zunatally.checks import drc, lvs
from zunatally.pnr import __main__ as pnr, allcells, flow, platform as P, signoff, views as V

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def views():
    return V.locate()


@pytest.fixture(scope="module")
def plat(views):
    return P.write(views)


@pytest.fixture(scope="module")
def results(views, plat):
    # the designs side by side: much of a flow runs on one core
    with ThreadPoolExecutor(max_workers=len(flow.DESIGNS)) as ex:
        futs = {n: ex.submit(pnr.run_design, n, views, plat, "gds", cores=2, say=lambda *a, **k: None)
                for n in flow.DESIGNS}
        return {n: f.result() for n, f in futs.items()}


@pytest.mark.parametrize("name", list(flow.DESIGNS))
def test_routes_clean(results, name):
    r = results[name]
    assert r["route_violations"] == 0, f"{name}: detailed-route DRC violations"
    assert r["router_messages"] == [], f"{name}: router warnings/errors: {r['router_messages']}"
    assert r["instances_kept"], f"{name}: instances lost: {r['instances_lost']}"
    assert r["merge_ok"], f"{name}: GDS merge reported missing or orphan cells"


@pytest.mark.parametrize("name", list(flow.DESIGNS))
def test_kit_drc_and_lvs(results, name):
    r = results[name]
    assert r["drc"]["ok"], f"{name}: kit DRC on the merged GDS: {r['drc']}"
    assert r["lvs"] == "match", f"{name}: kit LVS against the routed netlist: {r['lvs']}"


@pytest.mark.parametrize("name", list(flow.DESIGNS))
def test_sta_at_typ_and_slow(results, name):
    r = results[name]
    for c in ("typ", "slow"):
        s = r["sta"][c]
        assert not s["errors"], f"{name} {c}: {s['errors']}"
        assert s["reg_path"] is not None, f"{name} {c}: no timed path into a register data pin"
        assert s["reg_path"]["delay_ns"] > 0
    # the slow corner is slower than typ on the same routed netlist
    assert r["sta"]["slow"]["reg_path"]["delay_ns"] > r["sta"]["typ"]["reg_path"]["delay_ns"]


def test_every_cell_is_in_the_block(results):
    got = set(results["allcells"]["masters"])
    assert set(library.names()) <= got, f"not placed: {sorted(set(library.names()) - got)}"


def test_platform_values(plat):
    r = rules.load()
    cfg = (plat / "config.mk").read_text()
    assert f"PLACE_SITE = {r['template.site_name']}" in cfg
    assert "ADDITIONAL_LIBS" not in re.sub(r"#.*", "", cfg)
    tracks = (plat / "make_tracks.tcl").read_text()
    assert f"make_tracks Metal1 -x_offset 0 -x_pitch {r['template.m2_track_pitch']} -y_offset 0 " \
           f"-y_pitch {r['template.m1_track_pitch']}" in tracks
    assert "followpins" in (plat / "pdn.tcl").read_text()


# ---- damaged copies: each check must be able to fail

def test_lvs_catches_swapped_nets(results, tmp_path):
    r = results["counter8"]
    text = Path(r["cdl"]).read_text()
    line = next(l for l in text.splitlines() if l.startswith("X") and " zt_nand2_n" in l)
    t = line.split()
    t[1], t[2] = t[2], t[1]           # two inputs of one gate exchanged
    bad = tmp_path / "counter8_swapped.cdl"
    bad.write_text(text.replace(line, " ".join(t), 1))
    assert lvs.run(r["gds"], bad, tmp_path / "lvs", "counter8")["verdict"] == "mismatch"


def test_drc_catches_a_damaged_route(results, tmp_path):
    r = results["allcells"]
    ly = kdb.Layout()
    ly.read(r["gds"])
    top = ly.cell("allcells")
    x0, y0 = (float(v) for v in r["core"].split()[:2])
    # a Metal1 sliver below the minimum width (M1.a 0.16) inside the core
    top.shapes(ly.layer(8, 0)).insert(kdb.DBox(x0 + 1.0, y0 + 2.0, x0 + 1.1, y0 + 3.0))
    bad = tmp_path / "allcells_damaged.gds"
    ly.write(str(bad))
    res = drc.run(bad, tmp_path / "drc", topcell="allcells")
    assert not res["ok"] and "M1.a" in res["rules"]


def _fake_run(tmp_path):
    d = flow.DESIGNS["counter8"]
    run = flow.Run(d, {"lef": None}, tmp_path, work=tmp_path / "w")
    run.reports.mkdir(parents=True)
    run.logs.mkdir(parents=True)
    return run


def test_route_violation_count_can_fail(tmp_path):
    run = _fake_run(tmp_path)
    shutil.copy(CASES / "pnr_route_drc.rpt", run.reports / "5_route_drc.rpt")
    assert run.route_violations() == 2


def test_pin_access_message_is_caught(tmp_path):
    run = _fake_run(tmp_path)
    shutil.copy(CASES / "pnr_pin_access_grt.txt", run.logs / "5_1_grt.log")
    msgs = run.router_messages()
    assert len(msgs) == 1 and "DRT-0073" in msgs[0]


def test_lost_instance_is_caught(results, tmp_path):
    r = results["counter8"]
    run = _fake_run(tmp_path)
    text = (ROOT / "designs" / "counter8" / "counter8.v").read_text()
    run.netlist = tmp_path / "more.v"
    run.netlist.write_text(text.replace("endmodule", "  zt_inv_x1 extra (.A(HIT), .Y());\nendmodule"))
    run.placed_instances = lambda: r["masters"]
    ok, lost = signoff.instances_kept(run)
    assert not ok and lost == {"zt_inv_x1": 1}


def test_platform_refuses_a_lef_without_a_cell(views, tmp_path):
    text = Path(views["lef"]).read_text()
    cut = re.sub(r"MACRO zt_tiehi\n.*?END zt_tiehi\n", "", text, flags=re.S)
    assert cut != text
    lef = tmp_path / "cut.lef"
    lef.write_text(cut)
    with pytest.raises(P.PlatformError, match="zt_tiehi"):
        P.cell_roles(P.lef_widths(lef))


def test_block_netlist_holds_every_cell(views):
    text, _ = allcells.netlist(P.lef_widths(views["lef"]))
    used = set(re.findall(r"^\s*(zt_\w+)\s+i\d+_", text, re.M))
    assert used == set(library.names())
