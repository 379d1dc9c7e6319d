# ----------------------------------------------------------------------------
# grid_below.yaml         just below a grid point, under Gat.a3
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_below_grid:       {value: 0.4475, rule: Gat.a3, section: "5.8"}
