# ----------------------------------------------------------------------------
# below_minimum.yaml      gate shorter than the Gat.a3 minimum
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_below_minimum:    {value: 0.445, rule: Gat.a3, section: "5.8"}
