# ----------------------------------------------------------------------------
# bool_value.yaml         value given as a boolean
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_bool_value:       {value: true, rule: Gat.a3, section: "5.8"}
