"""The paper's PDP expression, eq. (7) (seed 000, section III), beta = fan-out.

First line, with n- and p-type values kept apart:
  PDP ~ [(Wp Cjp + Wn Cjn) + beta Wp Cgp]^2 / (Wn In)
      + [(Wp Cjp + Wn Cjn) + beta Wn Cgn]^2 / (Wp Ip)
With Wp = alpha Wn and one Cj, Cg it becomes the second line; the paper's
second line prints 1.5 alpha Cg in the first term where the first line gives
beta alpha Cg (= 3 alpha Cg). Both are evaluated: "line1" (n/p values apart,
beta alpha) and "printed" (one Cj and one Cg, the means of n and p, 1.5 alpha).
Only the shape matters (PDP is up to a constant): curves are normalised to
their minimum.
"""


def pdp_line1(alpha, d, beta=3.0, wn=1.0):
    wp = alpha * wn
    node = wp * d["cj_p"] + wn * d["cj_n"]
    return ((node + beta * wp * d["cg_p"]) ** 2 / (wn * d["isat_n"])
            + (node + beta * wn * d["cg_n"]) ** 2 / (wp * d["isat_p"]))


def pdp_printed(alpha, d, beta=3.0, wn=1.0):
    cj = (d["cj_n"] + d["cj_p"]) / 2
    cg = (d["cg_n"] + d["cg_p"]) / 2
    return (wn * ((1 + alpha) * cj + 1.5 * alpha * cg) ** 2 / d["isat_n"]
            + wn * ((1 + alpha) * cj + beta * cg) ** 2 / (alpha * d["isat_p"]))


FORMS = {"line1": pdp_line1, "printed": pdp_printed}


def optimum(form, d, beta=3.0, lo=0.2, hi=8.0, step=0.001):
    f = FORMS[form]
    n = int(round((hi - lo) / step))
    best = min((f(lo + k * step, d, beta), lo + k * step) for k in range(n + 1))
    return best[1]


def curve(form, alphas, d, beta=3.0):
    """PDP at each alpha, normalised to the curve's minimum over [0.2, 8]."""
    f = FORMS[form]
    m = f(optimum(form, d, beta), d, beta)
    return [f(a, d, beta) / m for a in alphas]
