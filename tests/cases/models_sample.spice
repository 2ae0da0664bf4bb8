* two bins of one device and a model without a full bin, written for the parser tests
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07
+ wmax = 5.5e-07 version = 4.5
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
.ends sky130_fd_pr__nfet_01v8
