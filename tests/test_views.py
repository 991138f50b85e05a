"""Library views: the committed LEF / Liberty / Verilog are what the generator
makes now, the tools read them, the LEF is the layout, and one arc per cell
re-simulates within 10 % of its table. Damaged copies: tests/test_damage.py
(lef-pin-moved, lib-delay-halved)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from zunatally import kit, library
from zunatally.char import config, resim
from zunatally.views import __main__ as views, energycheck, layout, lefcheck

ROOT = Path(__file__).resolve().parent.parent
CORNERS = config.corners()
COMMITTED = views.paths(ROOT / "lib", CORNERS)
JOBS = int(os.environ.get("JOBS", len(os.sched_getaffinity(0))))


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    return views.generate(tmp_path_factory.mktemp("views_check"), CORNERS, JOBS, quiet=True)


@pytest.mark.parametrize("key", list(COMMITTED), ids=lambda k: Path(COMMITTED[k]).name)
def test_committed_equals_regenerated(regenerated, key):
    assert COMMITTED[key].is_file(), f"{COMMITTED[key]} not committed (make views)"
    assert COMMITTED[key].read_bytes() == regenerated[key].read_bytes(), \
        f"{COMMITTED[key]} differs from a fresh regeneration ({regenerated[key]}): run make views"


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_sta_reads_liberty(tmp_path, corner):
    lib = COMMITTED[corner.name]
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\n"
                   "foreach c [get_lib_cells */*] { puts \"CELL [get_name $c]\" }\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    bad = [l for l in log.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]
    assert r.returncode == 0 and not bad, f"OpenSTA on {lib}: {bad[:5] or log[-500:]}"
    cells = sorted(l.split()[1] for l in log.splitlines() if l.startswith("CELL "))
    assert cells == sorted(library.names()), f"OpenSTA cells {cells}"


def test_openroad_reads_lef(tmp_path):
    tech = kit.stdcell("lef", "sg13g2_tech.lef")
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {tech}\nread_lef {COMMITTED['lef']}\n"
                   "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] "
                   "{ puts \"MASTER [$m getName] [$m getType]\" }\n"
                   "  foreach s [$lib getSites] { puts \"SITE [$s getName] [$s getWidth] [$s getHeight]\" } }\n"
                   "exit\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    bad = [l for l in log.splitlines() if re.search(r"\[(ERROR|WARNING)", l)]
    assert r.returncode == 0 and not bad, f"OpenROAD: {bad[:5] or log[-500:]}"
    masters = sorted(l.split()[1] for l in log.splitlines() if l.startswith("MASTER "))
    assert masters == sorted(library.names())
    assert any(l.startswith("SITE zt_core 480 5040") for l in log.splitlines()), log[-500:]


def test_lef_is_the_layout():
    text = COMMITTED["lef"].read_text()
    problems = lefcheck.check(text, {c: layout.cell(c) for c in library.names()})
    assert not problems, problems[:10]


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_one_arc_per_cell_resimulates(corner):
    rows = resim.check(COMMITTED[corner.name], corner, 0.10)
    timed = {r[0] for r in rows}
    want = {c for c in library.names() if library.get(c).kind not in ("tie", "fill", "spare")}
    assert timed == want, f"cells without a re-simulated arc: {sorted(want - timed)}"
    bad = [r for r in rows if not r[6]]
    assert not bad, [f"{r[0]} {r[1]}: table {r[3]:.4f} sim {r[4]:.4f}" for r in bad]


def test_verilog_compiles(tmp_path):
    r = subprocess.run(["iverilog", "-o", str(tmp_path / "a.out"), str(COMMITTED["v"])],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    mods = re.findall(r"^module (\w+)", COMMITTED["v"].read_text(), re.M)
    assert sorted(mods) == sorted(library.names())


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_internal_energy_of_a_full_cycle_is_not_negative(corner):
    bad = energycheck.problems(COMMITTED[corner.name].read_text())
    assert not bad, bad[:5]


def test_energy_check_reads_the_kit_and_fails_on_a_damaged_table():
    kit_lib = kit.stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    assert len(energycheck._GROUP.findall(kit_lib)) > 100 and energycheck.problems(kit_lib) == []
    text = COMMITTED[CORNERS[0].name].read_text()
    m = re.search(r"fall_power \(\w+\) \{.*?values \( \\\n\s*\"([-\d.]+)", text, re.S)
    bad = text[:m.start(1)] + "-0.0500000" + text[m.end(1):]
    assert energycheck.problems(bad)
