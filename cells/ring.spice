* ring: written by netlist/osc.py from design/osc_sizes.toml, do not edit
.subckt ring vdd vss iref tap0 tap1 tap2 tap3 tap4 tap5 vbn
* STAGE 1
XMD1P_1 tap3 tap5 tail1 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD1P_2 tap3 tap5 tail1 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD1N_1 tap0 tap2 tail1 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD1N_2 tap0 tap2 tail1 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMN1P_1 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1P_2 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1P_3 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1P_4 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1P_5 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1P_6 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1P_7 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1P_8 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMP1P_1 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1P_2 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1P_3 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1P_4 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMN1N_1 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1N_2 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1N_3 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1N_4 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1N_5 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1N_6 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1N_7 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN1N_8 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMP1N_1 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1N_2 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1N_3 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP1N_4 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMT1_1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT1_2 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT1_3 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT1_4 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT1_5 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT1_6 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
* STAGE 2
XMD2P_1 tap4 tap0 tail2 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD2P_2 tap4 tap0 tail2 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD2N_1 tap1 tap3 tail2 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD2N_2 tap1 tap3 tail2 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMN2P_1 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2P_2 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2P_3 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2P_4 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2P_5 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2P_6 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2P_7 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2P_8 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMP2P_1 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2P_2 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2P_3 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2P_4 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMN2N_1 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2N_2 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2N_3 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2N_4 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2N_5 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2N_6 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2N_7 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN2N_8 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMP2N_1 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2N_2 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2N_3 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP2N_4 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMT2_1 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT2_2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT2_3 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT2_4 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT2_5 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT2_6 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
* STAGE 3
XMD3P_1 tap5 tap1 tail3 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD3P_2 tap5 tap1 tail3 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD3N_1 tap2 tap4 tail3 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMD3N_2 tap2 tap4 tail3 iref sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AD=0.0588 AS=0.0588 PD=0.7 PS=0.7
XMN3P_1 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3P_2 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3P_3 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3P_4 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3P_5 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3P_6 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3P_7 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3P_8 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMP3P_1 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3P_2 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3P_3 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3P_4 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMN3N_1 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3N_2 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3N_3 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3N_4 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3N_5 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3N_6 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3N_7 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMN3N_8 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=40 L=1 AD=5.6 AS=5.6 PD=40.28 PS=40.28
XMP3N_1 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3N_2 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3N_3 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMP3N_4 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4 AD=0.448 AS=0.448 PD=3.48 PS=3.48
XMT3_1 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT3_2 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT3_3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT3_4 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT3_5 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
XMT3_6 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2.65 L=4 AD=0.371 AS=0.371 PD=2.93 PS=2.93
* REPLICA
XMNR_1 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMNR_2 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMNR_3 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMNR_4 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=13 L=1 AD=1.82 AS=1.82 PD=13.28 PS=13.28
XMPR_1 rd vbp xr xr sky130_fd_pr__pfet_01v8_lvt W=5 L=4 AD=1.325 AS=1.325 PD=10.53 PS=10.53
XMRA_1 rd rd vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.53 AS=0.53 PD=4.53 PS=4.53
XMRB_1 rg rd vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.53 AS=0.53 PD=4.53 PS=4.53
XMRG_1 rg rg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=10 AD=0.265 AS=0.265 PD=2.53 PS=2.53
XMRH_1 vbp rg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=10 AD=0.265 AS=0.265 PD=2.53 PS=2.53
* START-UP AID
XMRJ_1 st rg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=10 AD=0.265 AS=0.265 PD=2.53 PS=2.53
XMSJ_1_1 st vbn msj_1_1 vss sky130_fd_pr__nfet_01v8_lvt W=3.66 L=4 AD=0.5124 AS=0.5124 PD=3.94 PS=3.94
XMSJ_1_2 msj_1_1 vbn msj_1_2 vss sky130_fd_pr__nfet_01v8_lvt W=3.66 L=4 AD=0.5124 AS=0.5124 PD=3.94 PS=3.94
XMSJ_1_3 msj_1_2 vbn msj_1_3 vss sky130_fd_pr__nfet_01v8_lvt W=3.66 L=4 AD=0.5124 AS=0.5124 PD=3.94 PS=3.94
XMSJ_1_4 msj_1_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=3.66 L=4 AD=0.5124 AS=0.5124 PD=3.94 PS=3.94
XMUN_1 su st vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1113 AS=0.1113 PD=1.37 PS=1.37
XMUP_1 su st vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AD=0.1113 AS=0.1113 PD=1.37 PS=1.37
XMRS_1 vbp su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1113 AS=0.1113 PD=1.37 PS=1.37
XMSR_1_1 vbp vbn msr_1_1 vss sky130_fd_pr__nfet_01v8_lvt W=3.66 L=4 AD=0.5124 AS=0.5124 PD=3.94 PS=3.94
XMSR_1_2 msr_1_1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=3.66 L=4 AD=0.5124 AS=0.5124 PD=3.94 PS=3.94
* MIRROR AND BRANCH
XMM1_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_3 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_4 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_5 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_6 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_7 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMM1_8 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD=0.28 AS=0.28 PD=2.28 PS=2.28
XMI1_1 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_2 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_3 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_4 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_5 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_6 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_7 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_8 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_9 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_10 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_11 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_12 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_13 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_14 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_15 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI1_16 iref iref vbn vbn sky130_fd_pr__nfet_01v8_lvt W=80 L=1 AD=11.2 AS=11.2 PD=80.28 PS=80.28
XMI2_1 vbn iref nb vss sky130_fd_pr__nfet_01v8 W=0.84 L=6 AD=0.2226 AS=0.2226 PD=2.21 PS=2.21
XMI3_1 nb vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=1.8 L=4 AD=0.252 AS=0.252 PD=2.08 PS=2.08
XMI3_2 nb vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=1.8 L=4 AD=0.252 AS=0.252 PD=2.08 PS=2.08
XMI3_3 nb vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=1.8 L=4 AD=0.252 AS=0.252 PD=2.08 PS=2.08
XMI3_4 nb vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=1.8 L=4 AD=0.252 AS=0.252 PD=2.08 PS=2.08
.ends ring
