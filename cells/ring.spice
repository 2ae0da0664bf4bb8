* ring: written by netlist/osc.py from design/osc_sizes.toml, do not edit
.subckt ring vdd vss iref tap0 tap1 tap2 tap3 tap4 tap5 vbn
* STAGE 1
XMD1P_1 tap3 tap5 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD1P_2 tap3 tap5 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD1N_1 tap0 tap2 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD1N_2 tap0 tap2 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMN1P_1 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_2 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_3 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_4 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_5 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_6 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_7 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_8 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_9 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_10 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_11 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_12 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_13 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_14 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_15 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1P_16 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMP1P_1 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1P_2 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1P_3 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1P_4 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMN1N_1 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_2 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_3 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_4 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_5 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_6 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_7 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_8 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_9 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_10 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_11 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_12 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_13 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_14 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_15 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN1N_16 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMP1N_1 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1N_2 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1N_3 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1N_4 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMT1_1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT1_2 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT1_3 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT1_4 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT1_5 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT1_6 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
* STAGE 2
XMD2P_1 tap4 tap0 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD2P_2 tap4 tap0 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD2N_1 tap1 tap3 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD2N_2 tap1 tap3 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMN2P_1 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_2 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_3 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_4 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_5 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_6 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_7 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_8 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_9 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_10 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_11 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_12 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_13 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_14 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_15 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2P_16 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMP2P_1 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2P_2 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2P_3 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2P_4 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMN2N_1 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_2 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_3 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_4 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_5 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_6 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_7 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_8 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_9 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_10 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_11 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_12 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_13 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_14 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_15 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN2N_16 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMP2N_1 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2N_2 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2N_3 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2N_4 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMT2_1 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT2_2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT2_3 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT2_4 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT2_5 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT2_6 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
* STAGE 3
XMD3P_1 tap5 tap1 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD3P_2 tap5 tap1 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD3N_1 tap2 tap4 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD3N_2 tap2 tap4 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMN3P_1 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_2 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_3 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_4 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_5 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_6 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_7 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_8 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_9 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_10 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_11 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_12 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_13 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_14 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_15 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3P_16 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMP3P_1 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3P_2 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3P_3 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3P_4 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMN3N_1 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_2 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_3 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_4 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_5 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_6 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_7 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_8 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_9 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_10 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_11 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_12 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_13 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_14 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_15 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMN3N_16 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=2.8 AS=2.8 PD=20.28 PS=20.28
XMP3N_1 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3N_2 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3N_3 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3N_4 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMT3_1 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT3_2 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT3_3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT3_4 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT3_5 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
XMT3_6 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4 AD=0.574 AS=0.574 PD=4.38 PS=4.38
* REPLICA
XMNR_1 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMNR_2 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMNR_3 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMNR_4 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMPR_1 vbp vbp xr xr sky130_fd_pr__pfet_01v8_lvt W=5.8 L=4 AD=1.537 AS=1.537 PD=12.13 PS=12.13
XMSR_1 vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=3.2 L=4 AD=0.848 AS=0.848 PD=6.93 PS=6.93
* MIRROR AND BRANCH
XMM1_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_3 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_4 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_5 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_6 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_7 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_8 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMI1_1 iref vdd vbn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=1.12 AS=1.12 PD=8.28 PS=8.28
XMI1_2 iref vdd vbn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=1.12 AS=1.12 PD=8.28 PS=8.28
XMI2_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4.8 L=1 AD=1.272 AS=1.272 PD=10.13 PS=10.13
XMI3_1_1 vbn vbn mi3_1_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_1_2 mi3_1_1 vbn mi3_1_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_1_3 mi3_1_2 vbn mi3_1_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_1_4 mi3_1_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_2_1 vbn vbn mi3_2_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_2_2 mi3_2_1 vbn mi3_2_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_2_3 mi3_2_2 vbn mi3_2_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_2_4 mi3_2_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_3_1 vbn vbn mi3_3_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_3_2 mi3_3_1 vbn mi3_3_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_3_3 mi3_3_2 vbn mi3_3_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_3_4 mi3_3_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_4_1 vbn vbn mi3_4_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_4_2 mi3_4_1 vbn mi3_4_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_4_3 mi3_4_2 vbn mi3_4_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
XMI3_4_4 mi3_4_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=0.56 AS=0.56 PD=4.28 PS=4.28
.ends ring
