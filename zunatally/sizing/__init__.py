"""Wp/Wn sizing sweep of the NORA gates (use case 4, issue 10).

For each alpha = Wp/Wn and each base width Wn of sizing.sweep_wn: a copy of
the rule table with sizing.nora_wn = Wn and sizing.alpha = alpha (build/sizing/),
the NORA cells generated from it, kit DRC on them (a variant that does not
build or fails DRC is "not buildable"), klayout-pex extraction, and a fan-out 3
NORA chain simulated at every corner (chain.py). devices.py measures Cj, Cg and
Isat of the kit devices for the paper's eq. (7) (analytic.py).

    python -m zunatally.sizing [-j N] [--alphas 0.6:4.0:0.1] [--corners typ,slow]
"""
