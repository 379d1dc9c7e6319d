# ----------------------------------------------------------------------------
# unchecked_refused.yaml  same rule, not marked unchecked
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  pad_recommended:       {value: 0.45, rule: Pad.eR, section: "6.9"}
