"""The bench's values, all from the rule table (radiation.*, corners)."""
from dataclasses import dataclass

from .. import rules

# kit cells benched as the unhardened baseline: kit cell -> (library cell with the
# same function whose Verilog model gives the states, our port -> kit port)
BASELINE = {
    "sg13g2_inv_1": ("zt_inv_x1", {}),
    "sg13g2_dlhq_1": ("zt_dice_latch", {"CK": "GATE"}),
}


class ConfigError(Exception):
    pass


@dataclass
class Bench:
    tau_rise: float
    tau_fall: float
    resolution: float      # fC
    qmax: float            # fC
    load_cell: str
    fanout: int
    step: float
    settle: float
    observe: float
    slew: float
    max_step: float
    prep_max_step: float
    state_tol: float       # fraction of VDD
    pex_resistors: str     # "merge" | "keep"
    corners: list


def _pos(r, key):
    v = r[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
        raise ConfigError(f"rules/sg13g2_rh.yaml: bad value for '{key}': {v!r}")
    return v


def load(r=None):
    r = r or rules.load()
    try:
        b = Bench(
            tau_rise=_pos(r, "radiation.pulse_tau_rise"),
            tau_fall=_pos(r, "radiation.pulse_tau_fall"),
            resolution=_pos(r, "radiation.qcrit_resolution_fc"),
            qmax=_pos(r, "radiation.qcrit_max_fc"),
            load_cell=r["radiation.qcrit_load_cell"],
            fanout=int(_pos(r, "radiation.qcrit_fanout")),
            step=_pos(r, "radiation.qcrit_step"),
            settle=_pos(r, "radiation.qcrit_settle"),
            observe=_pos(r, "radiation.qcrit_observe"),
            slew=_pos(r, "radiation.qcrit_input_slew"),
            max_step=_pos(r, "radiation.qcrit_max_step"),
            prep_max_step=_pos(r, "radiation.qcrit_prep_max_step"),
            state_tol=_pos(r, "radiation.qcrit_state_tol"),
            pex_resistors=r["radiation.qcrit_pex_resistors"],
            corners=list(r["radiation.qcrit_corners"]),
        )
    except KeyError as e:
        raise ConfigError(f"rules/sg13g2_rh.yaml: missing key 'radiation.{e.args[0]}'")
    if b.pex_resistors not in ("merge", "keep"):
        raise ConfigError(f"rules/sg13g2_rh.yaml: bad value for 'radiation.qcrit_pex_resistors': "
                          f"{b.pex_resistors!r} (merge or keep)")
    if b.tau_rise >= b.tau_fall:
        raise ConfigError(f"rules/sg13g2_rh.yaml: pulse_tau_rise {b.tau_rise} must be below pulse_tau_fall {b.tau_fall}")
    if b.resolution >= b.qmax:
        raise ConfigError(f"rules/sg13g2_rh.yaml: qcrit_resolution_fc {b.resolution} must be below qcrit_max_fc")
    corners_of(r, b.corners)
    return b


def corners_of(r, names):
    for c in names:
        if c not in r["corners"]:
            raise ConfigError(f"rules/sg13g2_rh.yaml: corner '{c}' not in 'corners' (known: {', '.join(r['corners'])})")
    return names
