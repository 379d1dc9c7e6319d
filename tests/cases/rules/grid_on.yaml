# ----------------------------------------------------------------------------
# grid_on.yaml            next grid point above Gat.a3
# ----------------------------------------------------------------------------

kit: ihp-sg13g2

rules:
  gate_on_grid:          {value: 0.455, rule: Gat.a3, section: "5.8"}
