* nfet_g5v0d10v5 with one bin's wmax garbled
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_g5v0d10v5
.model nhv_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5
+ wmax = 1.01E-3 version = 4.5
.model nhv_model.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 2E-5
+ wmax = 1.01E-3x version = 4.5
