# ----------------------------------------------------------------------------
# off_grid.yaml           value off the 5 nm grid
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  contact_off_grid:      {value: 0.1234, rule: Cnt.a, section: "5.14"}
