* Test input: a models_global.spice that has no 5 V PMOS coefficient
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
