* card_swjuncap1.lib    card.lib with the NMOS junction given by instance parameters
.model sg13g2_hv_nmos_psp psp103va type = +1
+ swjuncap = 1.0  trj = 25.0  imax = 0.001
+ idsatrbot = '1e-7*case_scale'  idsatrsti = 1e-14  idsatrgat = 0.0
+ phigbot = 1.1  phigsti = 1.1  phiggat = 1.1
+ rjundo = '1000.0 * l/w'  rjunso = '2000.0 * l/w'  rwello = '0.001 * ng/w'
.model sg13g2_hv_pmos_psp psp103va type = -1
+ swjuncap = 3.0  trj = 25.0  imax = 0.002
+ idsatrbot = 5e-8  idsatrsti = 0.0  idsatrgat = 0.0
+ phigbot = 1.1  phigsti = 1.1  phiggat = 1.1
+ rjundo = '500.0 * l/w'  rjunso = '500.0 * l/w'  rwello = 0.0
