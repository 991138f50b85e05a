"""One run folder per test session (zunatally.runs): unless ZT_RUN_ROOT is given, it is
set here, before anything imports zunatally, to a fresh build/runs/run-* of this
session, so the benches' run folders (runs.folder) of two test runs, or of a test run
and a `make` run, are never the same. Old run folders stay until `make clean`."""
import os
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN_ROOT_GIVEN = bool(os.environ.get("ZT_RUN_ROOT"))
if not RUN_ROOT_GIVEN:
    (ROOT / "build" / "runs").mkdir(parents=True, exist_ok=True)
    os.environ["ZT_RUN_ROOT"] = tempfile.mkdtemp(prefix="run-", dir=ROOT / "build" / "runs")
sys.path.insert(0, str(ROOT))


def pytest_report_header(config):
    return f"run root: {os.environ['ZT_RUN_ROOT']} ({'ZT_RUN_ROOT given' if RUN_ROOT_GIVEN else 'new'})"


def pytest_sessionfinish(session, exitstatus):
    """A run folder made here and left empty (e.g. --collect-only) is removed."""
    if not RUN_ROOT_GIVEN:
        try:
            Path(os.environ["ZT_RUN_ROOT"]).rmdir()
        except OSError:         # not empty: kept for inspection
            pass


@pytest.fixture(scope="session")
def run_root_given():
    """True when ZT_RUN_ROOT came from outside the session (not made here)."""
    return RUN_ROOT_GIVEN
