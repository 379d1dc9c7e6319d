# ----------------------------------------------------------------------------
# no_unit.yaml            electrical entry without a unit
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_length_hv_nmos:   {value: 0.45, rule: Gat.a3, section: "5.8"}

electrical:
  contact_without_unit:  {value: 17, section: "2.14"}
