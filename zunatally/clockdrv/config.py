"""The clock-driver bench settings from the rule table (sections `clockdrv` and
`corners`), checked here with one-line errors naming the file and the key."""
from dataclasses import dataclass

from .. import rules
from . import tree

RULES = "rules/sg13g2_rh.yaml"


class ConfigError(Exception):
    pass


@dataclass
class Config:
    n: int
    stages: int
    chain: int
    netlist: str
    pex_mode: str
    corners: list
    period: float
    cycles: int
    slew: float
    max_step: float
    edge_frac: float
    ole_slow: int
    fixed_slew: float
    corner_table: dict


def _pos(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0


def load(r=None):
    r = r or rules.load()
    if "clockdrv" not in r:
        raise ConfigError(f"{RULES}: missing section 'clockdrv'")
    c = r["clockdrv"]
    checks = {"n": lambda v: isinstance(v, int) and v >= 2 and not v & (v - 1),
              "delay_chain": lambda v: isinstance(v, int) and v >= 1 and v % 2 == 1,
              "netlist": lambda v: v in ("extracted", "schematic"),
              "pex_mode": lambda v: v in ("CC", "RC"),
              "corners": lambda v: isinstance(v, list) and v and all(x in r["corners"] for x in v),
              "period": _pos, "cycles": lambda v: isinstance(v, int) and v >= 3,
              "slew": _pos, "max_step": _pos, "edge_frac": lambda v: _pos(v) and v < 0.5,
              "ole_slow": lambda v: isinstance(v, int) and v >= 1,
              "fixed_slew": _pos}
    for k, ok in checks.items():
        if k not in c:
            raise ConfigError(f"{RULES}: missing key 'clockdrv.{k}'")
        if not ok(c[k]):
            raise ConfigError(f"{RULES}: bad value for 'clockdrv.{k}': {c[k]!r}")
    return Config(n=c["n"], stages=tree.stages_for(c["n"]), chain=c["delay_chain"], netlist=c["netlist"],
                  pex_mode=c["pex_mode"], corners=list(c["corners"]), period=float(c["period"]), cycles=c["cycles"],
                  slew=float(c["slew"]), max_step=float(c["max_step"]), edge_frac=float(c["edge_frac"]),
                  ole_slow=c["ole_slow"], fixed_slew=float(c["fixed_slew"]),
                  corner_table=dict(r["corners"]))
