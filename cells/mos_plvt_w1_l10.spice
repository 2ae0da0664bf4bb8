* mos_plvt_w1_l10: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_plvt_w1_l10 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt W=1 L=10
.ends mos_plvt_w1_l10
