# ----------------------------------------------------------------------------
# no_section.yaml         entry without a section
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_without_section:  {value: 0.45, rule: Gat.a3}
