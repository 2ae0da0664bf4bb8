* mos_nlvt_w0p42_l0p15_f3_dummy: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_nlvt_w0p42_l0p15_f3_dummy d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends mos_nlvt_w0p42_l0p15_f3_dummy
