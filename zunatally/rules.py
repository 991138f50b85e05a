"""Load and validate the one rule table (rules/sg13g2_rh.yaml).

Every consumer (generator, own deck, LEF writer, benches) calls `load()`.
A missing or broken value raises RuleError with a one-line message naming the
file and the key.
"""
import copy
import math
import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "sg13g2_rh.yaml"


class RuleError(Exception):
    pass


def _num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _pos(v):
    return _num(v) and v > 0


def _range(v):
    return isinstance(v, list) and len(v) == 2 and all(_num(x) for x in v) and v[0] < v[1]


# key -> validator; every key listed here must be present
SCHEMA = {
    "library.name": lambda v: isinstance(v, str) and v,
    "library.prefix": lambda v: isinstance(v, str) and v,
    "library.kit": lambda v: v == "ihp-sg13g2",
    "library.nmos": lambda v: v == "sg13_lv_nmos",
    "library.pmos": lambda v: v == "sg13_lv_pmos",
    "library.vdd": _pos,
    "template.site_name": lambda v: isinstance(v, str) and v,
    "template.site_width": _pos,
    "template.row_height": _pos,
    "template.tracks_per_row": lambda v: isinstance(v, int) and v > 0,
    "template.m1_track_pitch": _pos,
    "template.m2_track_pitch": _pos,
    "template.rail_width": _pos,
    "template.nwell_edge_y": _pos,
    "template.nwell_overhang": _pos,
    "template.psd_ring_bottom_top": _pos,
    "template.psd_ring_mid": _range,
    "template.psd_pmos": _range,
    "template.nmos_active": _range,
    "template.pmos_active": _range,
    "template.gate_length": _pos,
    "guard_ring.rail_strip_width": _pos,
    "guard_ring.side_strip_width": _pos,
    "guard_ring.mid_strip_width": _pos,
    "guard_ring.ptap_mid": _range,
    "guard_ring.ntap_mid": _range,
    "guard_ring.contact_pitch": _pos,
    "pins.layers": lambda v: isinstance(v, list) and set(v) <= {"Metal1", "Metal2"} and v,
    "pins.via1_landing": lambda v: isinstance(v, list) and len(v) == 2 and all(_pos(x) for x in v),
    "radiation.sensitive_pair_min_space": _pos,
    "radiation.drain_to_ring_max": _pos,
    "radiation.pulse_tau_rise": _pos,
    "radiation.pulse_tau_fall": _pos,
    "radiation.qcrit_resolution_fc": _pos,
    "sizing.alpha": _pos,
    "sizing.wn_min": _pos,
    "sizing.nora_wn": _pos,
    "sizing.nora_precharge_w": _pos,
    "sizing.keeper_w": _pos,
    "sizing.arith_wn": _pos,
    "sizing.arith_wp": _pos,
    "sizing.wn_x1": _pos,
    "sizing.wp_x1": _pos,
    "corners": lambda v: isinstance(v, dict) and v,
}

CORNER_KEYS = {"model": lambda v: isinstance(v, str) and v.startswith("mos_"),
               "vdd": _pos, "temp": _num, "lib": lambda v: isinstance(v, str) and v}


class Rules(dict):
    """Dotted access: r["template.row_height"]."""

    def __getitem__(self, key):
        node = dict(self)
        for part in key.split("."):
            node = node[part]
        return node


def _get(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            return KeyError
        node = node[part]
    return node


_PARSED = {}


def load(path=None):
    path = Path(path or os.environ.get("ZT_RULES", DEFAULT))
    if not path.is_file():
        raise RuleError(f"{path}: rule table not found")
    text = path.read_text()
    if text not in _PARSED:
        try:
            _PARSED[text] = yaml.safe_load(text)
        except yaml.YAMLError as e:
            raise RuleError(f"{path}: not valid YAML ({str(e).splitlines()[0]})")
    # every cell generator reads the table: parse each text once, hand out copies
    data = copy.deepcopy(_PARSED[text])
    if not isinstance(data, dict):
        raise RuleError(f"{path}: top level must be a mapping")
    for key, ok in SCHEMA.items():
        v = _get(data, key)
        if v is KeyError:
            raise RuleError(f"{path}: missing key '{key}'")
        if not ok(v):
            raise RuleError(f"{path}: bad value for '{key}': {v!r}")
    for name, c in data["corners"].items():
        for k, ok in CORNER_KEYS.items():
            if k not in c or not ok(c[k]):
                raise RuleError(f"{path}: bad or missing 'corners.{name}.{k}': {c.get(k)!r}")
    r = Rules(data)
    _consistency(path, r)
    return r


def _consistency(path, r):
    def need(cond, key, msg):
        if not cond:
            raise RuleError(f"{path}: '{key}' {msg}")
    h = r["template.row_height"]
    need(abs(h - r["template.tracks_per_row"] * r["template.m1_track_pitch"]) < 1e-6,
         "template.row_height", "must equal tracks_per_row * m1_track_pitch")
    need(abs(r["template.site_width"] - r["template.m2_track_pitch"]) < 1e-6,
         "template.m2_track_pitch", "must equal the site width")
    w = r["template.nwell_edge_y"]
    need(0 < w < h, "template.nwell_edge_y", f"must lie inside the row (0..{h})")
    pm, nm = r["guard_ring.ptap_mid"], r["guard_ring.ntap_mid"]
    need(pm[1] < w < nm[0], "guard_ring.ptap_mid", "and ntap_mid must straddle the NWell edge")
    na, pa = r["template.nmos_active"], r["template.pmos_active"]
    need(na[1] < pm[0], "template.nmos_active", "must lie below the ptap mid strip")
    need(pa[0] > nm[1], "template.pmos_active", "must lie above the ntap mid strip")
    need(pa[1] < h - r["guard_ring.rail_strip_width"] / 2, "template.pmos_active",
         "must lie below the VDD ptap strip")
