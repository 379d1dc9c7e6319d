# ----------------------------------------------------------------------------
# no_value.yaml           entry without a value
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_without_value:    {rule: Gat.a3, section: "5.8"}
