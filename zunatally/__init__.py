"""zuna-tally: radiation-hardened NORA counter cells on IHP SG13G2."""
