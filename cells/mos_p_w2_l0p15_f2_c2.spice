* mos_p_w2_l0p15_f2_c2: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_p_w2_l0p15_f2_c2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM2 s g d b sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends mos_p_w2_l0p15_f2_c2
