"""The characteriser's decks (templates in decks/) and their `RES` records. The
sessions themselves run through the project's one ngspice runner
(zunatally/ngspice.py: run folder, .spiceinit with one thread, log, errors)."""
import string
from pathlib import Path

from .. import ngspice as _runner
from ..ngspice import NgspiceError as SimError  # noqa: F401  (the characteriser's error type)

DECKS = Path(__file__).resolve().parent / "decks"


def render(template, **values):
    text = (DECKS / template).read_text()
    try:
        return string.Template(text).substitute(**values)
    except KeyError as e:
        raise SimError(f"{DECKS / template}: no value for ${e.args[0]}")


def _stricter(res):
    """The characteriser also refuses any other 'error' line, but for failed measurements
    (reported by the measurement modules) and missing vectors."""
    return [l for l in res.text.splitlines()
            if "error" in l.lower() and "measure" not in l.lower() and "vector" not in l.lower()
            and "no such" not in l.lower()]


def run(deck, workdir, name="deck.sp"):
    """-> list of RES records (each a list of strings after 'RES')."""
    res = _runner.run(workdir, name, deck)
    bad = res.failure()
    if bad:
        raise SimError(bad)
    extra = _stricter(res)
    if extra:
        raise SimError(f"{res.deck}: ngspice failed (exit {res.returncode}): {extra[0][:200]} (log {res.log})")
    return res.records()


def Session(deck, workdir, name="session.sp"):
    """An interactive session on one deck (pipe mode), see zunatally.ngspice.Session."""
    return _runner.Session(workdir, name, deck)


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
