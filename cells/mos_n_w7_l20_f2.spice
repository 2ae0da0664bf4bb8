* mos_n_w7_l20_f2: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_n_w7_l20_f2 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 W=7 L=20
XM2 s g d b sky130_fd_pr__nfet_01v8 W=7 L=20
.ends mos_n_w7_l20_f2
