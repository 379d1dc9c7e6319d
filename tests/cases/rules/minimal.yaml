# ----------------------------------------------------------------------------
# minimal.yaml            smallest table that loads
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_length_hv_nmos:   {value: 0.45, rule: Gat.a3, section: "5.8"}

electrical:
  contact_resistance:    {value: 17,   unit: ohm,    section: "2.14"}
