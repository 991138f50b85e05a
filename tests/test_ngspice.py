"""The one ngspice runner (zunatally/ngspice.py): nothing else starts ngspice, every
session runs one thread from the kit's .spiceinit, and a session that a count
limit of ngspice stopped fails naming that limit."""
import ast
import re
from pathlib import Path

import pytest

from zunatally import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ngspice"
RUNNER = ROOT / "zunatally" / "ngspice.py"
# a shell command that starts ngspice: the program, then a flag or nothing
SHELL = re.compile(r"^\s*(\S*/)?ngspice(\s+-|\s*$)")


def _python_files():
    for d in ("zunatally", "tests", "tools", ".ci"):
        yield from (p for p in (ROOT / d).rglob("*.py") if "__pycache__" not in p.parts)


def _is_prog(node):
    return isinstance(node, ast.Constant) and isinstance(node.value, str) and re.fullmatch(r"(\S*/)?ngspice",
                                                                                         node.value)


def starters(path):
    """Sorted (line, text) of what starts ngspice in a Python file: an argument list
    (list or tuple) in which the program ngspice is followed by a flag or stands alone
    (to be joined with its arguments), or a shell command string starting with it."""
    tree = ast.parse(path.read_text(), str(path))
    found = []
    for n in ast.walk(tree):
        if isinstance(n, (ast.List, ast.Tuple)):
            for i, e in enumerate(n.elts):
                if not _is_prog(e):
                    continue
                nxt = n.elts[i + 1] if i + 1 < len(n.elts) else None
                flag = isinstance(nxt, ast.Constant) and isinstance(nxt.value, str) and nxt.value.startswith("-")
                if flag or len(n.elts) == 1:
                    found.append((e.lineno, e.value))
        elif isinstance(n, ast.Constant) and isinstance(n.value, str) and SHELL.match(n.value) \
                and not re.fullmatch(r"(\S*/)?ngspice", n.value):
            found.append((n.lineno, n.value))
    return sorted(set(found))


def test_only_the_runner_starts_ngspice():
    found = [f"{p.relative_to(ROOT)}:{line}: {text!r}" for p in _python_files()
             if p not in (RUNNER, Path(__file__).resolve()) for line, text in starters(p)]
    assert not found, "ngspice started outside zunatally/ngspice.py:\n" + "\n".join(found)
    assert starters(RUNNER), "the runner itself must name ngspice"
    # nor from make, the CI script or the shell tools (a run: batch, pipe, or a deck;
    # `ngspice -v` only prints its version)
    for f in [ROOT / "Makefile", *(ROOT / ".ci").iterdir(), *(ROOT / "tools").iterdir()]:
        hits = [l for l in f.read_text().splitlines()
                if re.search(r"(^|[\s;&|(])ngspice\s+(-[bpis]\b|\S+\.(sp|cir|spice)\b)", l)]
        assert not hits, f"{f.relative_to(ROOT)} starts ngspice: {hits[0]}"


def test_scan_finds_a_starter(tmp_path):
    """The scan above can fail: a module starting ngspice on its own is found."""
    p = tmp_path / "rogue.py"
    p.write_text('import subprocess\nsubprocess.run(["ngspice", "-b", "x.sp"])\n'
                 'subprocess.run("ngspice -b y.sp", shell=True)\n'
                 'cmd = ["taskset", "-c", "0", "/usr/local/bin/ngspice", "-p", "z.sp"]\n'
                 'subprocess.Popen(["ngspice"] + args)\n'
                 'MODULES = ("delay", "ngspice", "plan")   # a module name, not a start\n'
                 'print("ngspice gave no values")\n'
                 'TOOLS = ["ngspice", "klayout"]   # names of tools, not a start\n')
    assert [line for line, _ in starters(p)] == [2, 3, 4, 5]


def test_one_thread_and_kit_models(tmp_path):
    """The session reads the .spiceinit beside its deck: num_threads is 1, and the
    kit's OSDI models load (an sg13_lv_nmos conducts)."""
    lib = ngspice.kit.pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    deck = f"""* runner check
.lib {lib} mos_tt
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
VD d 0 1.2
VG g 0 1.2
.control
op
echo "RES nt $num_threads"
echo "RES id $&i(VD)"
.endc
.end
"""
    res = ngspice.run(tmp_path, "check.sp", deck, check=True)
    rec = {r[0]: r[1] for r in res.records()}
    assert rec["nt"] == "1"
    assert abs(float(rec["id"])) > 1e-5
    init = (tmp_path / ".spiceinit").read_text()
    assert init.rstrip().endswith(ngspice.THREADS) and "psp103.osdi" in init
    assert res.log == tmp_path / "check.log" and "RES nt 1" in res.log.read_text()
    assert ngspice.env()["PDK"] == "ihp-sg13g2"


@pytest.mark.parametrize("case,limit", [("timestep_floor.sp", "time-step floor"),
                                        ("op_no_solution.sp", "operating point")])
def test_limit_named(tmp_path, case, limit):
    deck = (CASES / case).read_text()
    res = ngspice.run(tmp_path, case, deck)
    msg = res.failure()
    assert msg and "limit hit" in msg and limit in msg and "\n" not in msg, msg
    with pytest.raises(ngspice.NgspiceError) as e:
        ngspice.run(tmp_path / "again", case, deck, check=True)
    assert limit in str(e.value)


def test_broken_deck_fails(tmp_path):
    res = ngspice.run(tmp_path, "bad.sp", "* broken\nX1 a b nosuchsubckt\n.control\nop\n.endc\n.end\n")
    assert res.failure() and "bad.sp" in res.failure()


def test_session_pipe_mode(tmp_path):
    deck = "* pipe\nR1 a 0 1k\nI1 0 a 1m\n.end\n"
    with ngspice.Session(tmp_path, "pipe.sp", deck) as s:
        recs = s(["op", 'echo "RES v $&v(a)"', 'echo "RES nt $num_threads"'])
    assert recs[0][0] == "v" and abs(float(recs[0][1]) - 1.0) < 1e-6
    assert recs[1] == ["nt", "1"]
    assert s.p.returncode is not None
