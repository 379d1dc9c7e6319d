# ----------------------------------------------------------------------------
# electrical_nan.yaml     electrical value given as NaN
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_length_hv_nmos:   {value: 0.45, rule: Gat.a3, section: "5.8"}

electrical:
  contact_nan_value:     {value: .nan, unit: ohm, section: "2.14"}
