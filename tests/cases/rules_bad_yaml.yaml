# a rule table that is not valid YAML (unclosed bracket)
template:
  row_height: [5.04
