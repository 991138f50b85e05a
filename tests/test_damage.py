"""Every damaged copy must be caught by the check named for it."""
import pytest

from zunatally import damage


@pytest.mark.parametrize("d", damage.DAMAGES, ids=lambda d: d.name)
def test_damage_caught(d):
    ok, detail = damage.run(d)
    assert ok, f"{d.name} ({d.what}) not caught by {d.check}: {detail}"
