* mos_plvt_w5_l1_f4_c2_dummy: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_plvt_w5_l1_f4_c2_dummy d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XM2 s g d b sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XM4 s g d b sky130_fd_pr__pfet_01v8_lvt W=5 L=1
.ends mos_plvt_w5_l1_f4_c2_dummy
