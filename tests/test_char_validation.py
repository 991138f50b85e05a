"""The characteriser against the kit: kit cells characterised with our
method lie within the bounds of the kit's typ Liberty at mid table
(reports/char_validation.md); the comparison fails on a result that is off."""
import copy

from zunatally.char import validate


def test_kit_cells_within_bounds():
    rows, _, _ = validate.run_validation(jobs=2, quiet=True)
    assert rows, "no comparison made"
    bad = [f"{r[0]} {r[1]}: kit {r[2]:.5f} ours {r[3]:.5f} ({r[4] * 100:+.1f} %, bound {r[5] * 100:.0f} %)"
           for r in rows if not r[6]]
    assert not bad, bad


def test_comparison_catches_an_off_delay():
    _, _, res = validate.run_validation(jobs=2, quiet=True)
    cell = "sg13g2_inv_1"
    r = copy.deepcopy(res[(cell, "typ")])
    r["arcs"][0]["cell_rise"] = [[v * 1.2 for v in row] for row in r["arcs"][0]["cell_rise"]]
    v = validate._cfg()
    tol = {"delay": v["delay_tol"], "transition": v["transition_tol"], "capacitance": v["capacitance_tol"]}
    rows = validate.compare({cell: r}, tol)
    assert any(not x[6] and "cell_rise" in x[1] for x in rows)
