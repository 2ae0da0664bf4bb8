* mos_p_w0p55_l0p18_f3_single: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_p_w0p55_l0p18_f3_single d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 W=0.55 L=0.18
XM2 s g d b sky130_fd_pr__pfet_01v8 W=0.55 L=0.18
XM3 d g s b sky130_fd_pr__pfet_01v8 W=0.55 L=0.18
.ends mos_p_w0p55_l0p18_f3_single
