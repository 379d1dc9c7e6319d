# ----------------------------------------------------------------------------
# garbled.yaml            unparsable YAML
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_length_hv_nmos:   {value: 0.45, rule: Gat.a3, section: "5.8"
  gate_endcap:           {value: 0.18, rule: [Gat.c, section: "5.8"}
