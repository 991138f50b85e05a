"""Every damaged copy must be caught by the check named for it. The copies are
made one after the other and checked side by side (zunatally.damage.run_all);
each lives in its own build/damage/<name>/."""
import pytest

from zunatally import damage


@pytest.fixture(scope="module")
def verdicts():
    return damage.run_all(damage.DAMAGES)


@pytest.mark.parametrize("d", damage.DAMAGES, ids=lambda d: d.name)
def test_damage_caught(verdicts, d):
    ok, detail = verdicts[d.name]
    assert ok, f"{d.name} ({d.what}) not caught by {d.check}: {detail}"



def _not_caught(text):
    """Damages without a 'caught' row in a damage report."""
    rows = {l.split("|")[1].strip(): l for l in text.splitlines() if l.startswith("| ")}
    return [d.name for d in damage.DAMAGES if "| caught" not in rows.get(d.name, "")]


def test_committed_report_lists_every_damage_caught():
    bad = _not_caught((damage.ROOT / "reports" / "damage.md").read_text())
    assert not bad, f"reports/damage.md: no 'caught' row for {bad} (python -m zunatally.damage --report)"


def test_report_check_fails_on_a_missing_row():
    text = (damage.ROOT / "reports" / "damage.md").read_text()
    last = damage.DAMAGES[-1].name
    assert _not_caught("\n".join(l for l in text.splitlines() if not l.startswith(f"| {last} "))) == [last]
