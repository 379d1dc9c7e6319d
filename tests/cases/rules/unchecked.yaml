# ----------------------------------------------------------------------------
# unchecked.yaml          recommended rule that no deck checks
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  pad_recommended:       {value: 0.45, rule: Pad.eR, section: "6.9", checked: false}
