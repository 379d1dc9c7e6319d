# ----------------------------------------------------------------------------
# grid_above.yaml         just above a grid point, past Gat.a3
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_above_grid:       {value: 0.4525, rule: Gat.a3, section: "5.8"}
