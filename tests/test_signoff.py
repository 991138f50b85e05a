"""The admission gate over the whole library: kit DRC 0 on every cell and on
the abutment array, kit LVS match against the hand-written schematics, pins
on grid. The damage tests show that each of these checks can fail."""
from zunatally import signoff
from zunatally.checks import lvs


def test_library_signs_off():
    assert signoff.main(["-j", "2", "--no-report"]) == 0


def test_lvs_verdict_is_read_from_the_log():
    assert lvs.verdict("| Outcome | Comparison mode: PASS (netlists match). |") == "match"
    assert lvs.verdict("| Outcome | Comparison mode: FAIL (netlists do not match). |") == "mismatch"
    assert lvs.verdict("LVS crashed") == "no verdict"
