# ----------------------------------------------------------------------------
# nan_value.yaml          value given as NaN
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_nan_value:        {value: .nan, rule: Gat.a3, section: "5.8"}
