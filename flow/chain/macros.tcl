# ----------------------------------------------------------------------------
# macros.tcl    fixed place of the chain's output driver
# ----------------------------------------------------------------------------

# 50 sites from the core's left edge and three rows up, so that rows run on
# at both sides of it and one full row lies above it
place_macro -macro_name driver -location {28.80 20.16} -orientation R0 -exact
