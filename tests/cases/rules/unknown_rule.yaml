# ----------------------------------------------------------------------------
# unknown_rule.yaml       rule that no deck reports
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_unknown_rule:     {value: 0.45, rule: Gat.zz, section: "5.8"}
