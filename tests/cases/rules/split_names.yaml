# ----------------------------------------------------------------------------
# split_names.yaml        names built by interpolation in the decks
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  nwell_enclosure_ntap:  {value: 0.62, rule: NW.e1,         section: "5.1"}
  pad_exit_topmetal1:    {value: 7.0,  rule: Pad.fR_TM1,    section: "6.9"}
  seal_metal1_width:     {value: 3.5,  rule: Seal.a_Metal1, section: "6.10"}
  metal2_width:          {value: 0.2,  rule: M2.a,          section: "5.17"}
