"""Reading ngspice `wrdata` output and the few waveform operations the
measurements need (threshold crossings, integrals), without numpy."""
from pathlib import Path


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, path):
        path = Path(path)
        lines = path.read_text().split("\n")
        head = lines[0].split()
        if not head or head[0] != "time":
            raise WaveError(f"{path}: no 'time' column header")
        cols = [[] for _ in head]
        for line in lines[1:]:
            parts = line.split()
            if len(parts) != len(head):
                continue
            for k, x in enumerate(parts):
                cols[k].append(float(x))
        self.t = cols[0]
        self.v = {h.lower(): c for h, c in zip(head[1:], cols[1:])}
        self.path = path

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.v and f"v({key})" in self.v:
            key = f"v({key})"
        if key not in self.v:
            raise WaveError(f"{self.path}: no vector {name}")
        return self.v[key]

    def at(self, name, t):
        y, ts = self[name], self.t
        lo, hi = 0, len(ts) - 1
        if t <= ts[0]:
            return y[0]
        if t >= ts[-1]:
            return y[-1]
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if ts[mid] <= t:
                lo = mid
            else:
                hi = mid
        f = (t - ts[lo]) / (ts[hi] - ts[lo])
        return y[lo] + f * (y[hi] - y[lo])

    def crossings(self, name, level, rising, t0, t1):
        """Times in [t0, t1) where the vector crosses `level` upward (rising) or downward."""
        y, ts, out = self[name], self.t, []
        for k in range(1, len(ts)):
            if ts[k] < t0:
                continue
            if ts[k - 1] >= t1:
                break
            a, b = y[k - 1], y[k]
            if (rising and a < level <= b) or (not rising and a > level >= b):
                tc = ts[k - 1] + (level - a) / (b - a) * (ts[k] - ts[k - 1])
                if t0 <= tc < t1:
                    out.append(tc)
        return out

    def first(self, name, level, rising, t0, t1):
        c = self.crossings(name, level, rising, t0, t1)
        return c[0] if c else None

    def last(self, name, level, rising, t0, t1):
        c = self.crossings(name, level, rising, t0, t1)
        return c[-1] if c else None

    def integral(self, fn, t0, t1):
        """Trapezoid integral over [t0, t1] of fn(k) evaluated at sample k."""
        ts, s = self.t, 0.0
        for k in range(1, len(ts)):
            a, b = max(ts[k - 1], t0), min(ts[k], t1)
            if b <= a:
                continue
            s += 0.5 * (fn(k - 1) + fn(k)) * (ts[k] - ts[k - 1]) * (b - a) / (ts[k] - ts[k - 1])
        return s
