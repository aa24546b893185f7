* Matching constants, nfet_g5v0d10v5 set twice
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT, data 11.6/sqrt(2)
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 1.160e-02 ;  pair value
