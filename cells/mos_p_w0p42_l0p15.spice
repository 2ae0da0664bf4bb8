* mos_p_w0p42_l0p15: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_p_w0p42_l0p15 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends mos_p_w0p42_l0p15
