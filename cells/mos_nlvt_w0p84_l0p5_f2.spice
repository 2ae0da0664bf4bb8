* mos_nlvt_w0p84_l0p5_f2: written by netlist/devices.py from design/devices.toml, do not edit
.subckt mos_nlvt_w0p84_l0p5_f2 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5
.ends mos_nlvt_w0p84_l0p5_f2
