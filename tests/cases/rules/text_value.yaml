# ----------------------------------------------------------------------------
# text_value.yaml         value given as text
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_text_value:       {value: abc, rule: Gat.a3, section: "5.8"}
