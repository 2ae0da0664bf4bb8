* mos_plvt_w0p84_l0p35: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_plvt_w0p84_l0p35 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
.ends mos_plvt_w0p84_l0p35
