# ----------------------------------------------------------------------------
# no_rule.yaml            entry without a rule
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_without_rule:     {value: 0.45, section: "5.8"}
