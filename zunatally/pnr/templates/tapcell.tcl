# zuna_tally has no tap or endcap cells: every cell closes its own ptap and
# ntap guard rings. Only cut the rows around macros/blockages.
cut_rows
