# ----------------------------------------------------------------------------
# inf_value.yaml          value given as infinity
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_inf_value:        {value: .inf, rule: Gat.a3, section: "5.8"}
