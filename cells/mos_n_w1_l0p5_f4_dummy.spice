* mos_n_w1_l0p5_f4_dummy: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_n_w1_l0p5_f4_dummy d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.5
XM2 s g d b sky130_fd_pr__nfet_01v8 W=1 L=0.5
XM3 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.5
XM4 s g d b sky130_fd_pr__nfet_01v8 W=1 L=0.5
.ends mos_n_w1_l0p5_f4_dummy
