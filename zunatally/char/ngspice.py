"""Run one ngspice session on a deck made from a template in decks/ and
collect its `RES` lines. Each session runs in its own directory with the
kit's .spiceinit beside the deck (PDK=ihp-sg13g2)."""
import string
import subprocess
from pathlib import Path

from .. import kit

DECKS = Path(__file__).resolve().parent / "decks"


class SimError(Exception):
    pass


def render(template, **values):
    text = (DECKS / template).read_text()
    try:
        return string.Template(text).substitute(**values)
    except KeyError as e:
        raise SimError(f"{DECKS / template}: no value for ${e.args[0]}")


def _spiceinit(workdir):
    """The kit's .spiceinit, plus one OpenMP thread per session: parallelism is
    over sessions, and ngspice's default two threads spin against each other
    (and against every other session) on a busy machine, 5-20x slower."""
    init = (kit.pdk_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (Path(workdir) / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")


def _env():
    env = kit.env()
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_WAIT_POLICY"] = "PASSIVE"
    return env


def run(deck, workdir, name="deck.sp", timeout=1800):
    """-> list of RES records (each a list of strings after 'RES')."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _spiceinit(workdir)
    (workdir / name).write_text(deck)
    p = subprocess.run(["ngspice", "-b", name], cwd=workdir, env=_env(), capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (workdir / (name + ".log")).write_text(log)
    fatal = [l for l in log.splitlines() if "fatal" in l.lower() or l.startswith("Error on line")
             or "could not find" in l.lower() or "unknown subckt" in l.lower()
             or ("error" in l.lower() and "measure" not in l.lower() and "vector" not in l.lower()
                 and "no such" not in l.lower())]
    if p.returncode != 0 or fatal:
        raise SimError(f"{workdir / name}: ngspice failed (rc {p.returncode}): "
                       f"{(fatal or log.splitlines()[-3:])[0][:200]}")
    return [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("RES ")]


class Session:
    """An interactive ngspice session (pipe mode) on one deck: the caller sends
    control commands and reads back the RES records, so a search (bisection)
    can decide its next step in Python and still stay in one session."""

    MARK = "__ZT_DONE__"

    def __init__(self, deck, workdir, name="session.sp"):
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        _spiceinit(workdir)
        (workdir / name).write_text(deck)
        self.log = open(workdir / (name + ".log"), "w")
        self.path = workdir / name
        self.p = subprocess.Popen(["ngspice", "-p", name], cwd=workdir, env=_env(), stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def __call__(self, lines):
        """Send control lines; -> list of RES records (token lists)."""
        self.p.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
        self.p.stdin.flush()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise SimError(f"{self.path}: ngspice ended unexpectedly")
            self.log.write(line)
            s = line.strip()
            if s == self.MARK:
                break
            if "circuit not parsed" in s or "bail out" in s or "could not find" in s.lower():
                raise SimError(f"{self.path}: {s}")
            if s.startswith("RES "):
                out.append(s.split()[1:])
        return out

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.p.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *a):
        self.close()


def echo(tag, keys, values):
    """An ngspice `echo` of a record: RES <tag> key=... for keys, then name=$&vector
    for values {name: vector}; a measurement that failed prints empty."""
    head = " ".join(str(k) for k in keys)
    body = " ".join(f"{n}=$&{v}" for n, v in values.items())
    return f'echo "RES {tag} {head} {body}"'


def record(tokens):
    """(tag, [keys], {name: float or None}) of a record printed by echo()."""
    keys = [t for t in tokens[1:] if "=" not in t]
    vals = {t.split("=", 1)[0]: num(t.split("=", 1)[1]) for t in tokens[1:] if "=" in t}
    return tokens[0], keys, vals


def num(s):
    """A measured value, or None when the measurement did not happen."""
    try:
        return float(s)
    except (TypeError, ValueError):
        return None
