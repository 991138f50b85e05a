"""Optimum alpha of a simulated PDP curve: the grid minimum, and a parabola
through it and its two neighbours when the minimum is interior."""


def series(rows, pair, wn, corner):
    return [x for x in rows if x["pair"] == pair and x["wn"] == wn and x["corner"] == corner and x["ok"]]


def find(points, key="pdp"):
    """points: ok rows sorted by alpha -> dict(alpha_grid, alpha_fit, interior, value, n)."""
    if not points:
        return None
    k = min(range(len(points)), key=lambda i: points[i][key])
    best = points[k]
    out = dict(alpha_grid=best["alpha"], alpha_fit=None, interior=0 < k < len(points) - 1,
               value=best[key], delay=best["delay"], n=len(points),
               lo=points[0]["alpha"], hi=points[-1]["alpha"])
    if out["interior"]:
        (x0, y0), (x1, y1), (x2, y2) = ((points[i]["alpha"], points[i][key]) for i in (k - 1, k, k + 1))
        den = (x0 - x1) * (x0 - x2) * (x1 - x2)
        a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
        b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
        if a > 0:
            out["alpha_fit"] = min(max(-b / (2 * a), x0), x2)
    return out


def table(rows, pairs, widths, corners):
    return {(p, w, c): find(series(rows, p, w, c)) for p in pairs for w in widths for c in corners}


def proposal(opt, pairs, widths, corner):
    """The alpha to propose: the first pair (in the order given) with an
    interior minimum at `corner`, from its widest such base width; the
    parabola's alpha if there is one, else the grid's. -> (alpha, pair, wn)."""
    for pair in pairs:
        for w in sorted(widths, reverse=True):
            o = opt.get((pair, w, corner))
            if o and o["interior"]:
                a = o["alpha_fit"] if o["alpha_fit"] is not None else o["alpha_grid"]
                return round(a, 2), pair, w
    return None, None, None
