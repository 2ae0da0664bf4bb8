* ring: written by netlist/osc.py from design/osc_sizes.toml, do not edit
.subckt ring vdd vss iref tap0 tap1 tap2 tap3 tap4 tap5 vbn
* STAGE 1
XMD1P_1 tap3 tap5 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD1P_2 tap3 tap5 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD1N_1 tap0 tap2 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD1N_2 tap0 tap2 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMN1P_1 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_2 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_3 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_4 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_5 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_6 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_7 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_8 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_9 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_10 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_11 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_12 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_13 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_14 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_15 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_16 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_17 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_18 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_19 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_20 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_21 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_22 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_23 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_24 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_25 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_26 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_27 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_28 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_29 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_30 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_31 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_32 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_33 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_34 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_35 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_36 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_37 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_38 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_39 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_40 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_41 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_42 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_43 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_44 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_45 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_46 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_47 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_48 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_49 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_50 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_51 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_52 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_53 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_54 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_55 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_56 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_57 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_58 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_59 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_60 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_61 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_62 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_63 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_64 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_65 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_66 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_67 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_68 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_69 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_70 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_71 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_72 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_73 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_74 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_75 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_76 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_77 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_78 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_79 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1P_80 vdd vdd x1p x1p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMP1P_1 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP1P_2 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP1P_3 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP1P_4 tap0 vbp x1p x1p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMN1N_1 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_2 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_3 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_4 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_5 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_6 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_7 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_8 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_9 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_10 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_11 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_12 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_13 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_14 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_15 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_16 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_17 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_18 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_19 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_20 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_21 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_22 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_23 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_24 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_25 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_26 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_27 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_28 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_29 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_30 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_31 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_32 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_33 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_34 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_35 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_36 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_37 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_38 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_39 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_40 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_41 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_42 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_43 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_44 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_45 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_46 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_47 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_48 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_49 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_50 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_51 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_52 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_53 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_54 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_55 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_56 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_57 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_58 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_59 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_60 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_61 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_62 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_63 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_64 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_65 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_66 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_67 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_68 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_69 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_70 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_71 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_72 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_73 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_74 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_75 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_76 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_77 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_78 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_79 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN1N_80 vdd vdd x1n x1n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMP1N_1 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP1N_2 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP1N_3 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP1N_4 tap3 vbp x1n x1n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMT1_1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT1_2 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT1_3 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT1_4 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT1_5 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT1_6 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
* STAGE 2
XMD2P_1 tap4 tap0 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD2P_2 tap4 tap0 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD2N_1 tap1 tap3 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD2N_2 tap1 tap3 tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMN2P_1 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_2 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_3 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_4 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_5 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_6 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_7 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_8 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_9 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_10 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_11 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_12 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_13 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_14 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_15 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_16 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_17 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_18 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_19 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_20 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_21 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_22 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_23 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_24 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_25 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_26 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_27 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_28 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_29 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_30 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_31 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_32 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_33 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_34 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_35 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_36 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_37 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_38 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_39 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_40 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_41 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_42 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_43 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_44 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_45 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_46 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_47 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_48 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_49 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_50 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_51 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_52 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_53 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_54 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_55 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_56 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_57 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_58 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_59 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_60 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_61 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_62 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_63 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_64 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_65 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_66 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_67 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_68 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_69 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_70 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_71 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_72 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_73 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_74 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_75 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_76 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_77 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_78 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_79 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2P_80 vdd vdd x2p x2p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMP2P_1 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP2P_2 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP2P_3 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP2P_4 tap1 vbp x2p x2p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMN2N_1 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_2 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_3 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_4 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_5 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_6 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_7 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_8 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_9 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_10 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_11 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_12 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_13 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_14 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_15 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_16 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_17 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_18 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_19 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_20 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_21 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_22 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_23 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_24 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_25 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_26 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_27 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_28 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_29 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_30 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_31 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_32 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_33 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_34 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_35 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_36 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_37 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_38 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_39 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_40 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_41 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_42 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_43 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_44 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_45 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_46 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_47 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_48 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_49 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_50 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_51 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_52 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_53 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_54 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_55 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_56 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_57 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_58 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_59 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_60 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_61 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_62 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_63 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_64 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_65 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_66 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_67 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_68 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_69 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_70 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_71 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_72 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_73 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_74 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_75 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_76 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_77 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_78 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_79 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN2N_80 vdd vdd x2n x2n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMP2N_1 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP2N_2 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP2N_3 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP2N_4 tap4 vbp x2n x2n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMT2_1 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT2_2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT2_3 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT2_4 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT2_5 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT2_6 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
* STAGE 3
XMD3P_1 tap5 tap1 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD3P_2 tap5 tap1 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD3N_1 tap2 tap4 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMD3N_2 tap2 tap4 tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
XMN3P_1 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_2 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_3 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_4 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_5 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_6 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_7 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_8 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_9 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_10 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_11 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_12 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_13 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_14 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_15 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_16 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_17 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_18 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_19 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_20 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_21 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_22 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_23 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_24 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_25 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_26 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_27 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_28 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_29 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_30 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_31 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_32 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_33 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_34 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_35 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_36 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_37 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_38 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_39 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_40 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_41 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_42 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_43 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_44 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_45 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_46 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_47 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_48 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_49 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_50 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_51 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_52 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_53 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_54 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_55 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_56 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_57 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_58 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_59 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_60 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_61 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_62 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_63 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_64 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_65 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_66 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_67 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_68 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_69 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_70 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_71 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_72 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_73 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_74 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_75 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_76 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_77 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_78 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_79 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3P_80 vdd vdd x3p x3p sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMP3P_1 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP3P_2 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP3P_3 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP3P_4 tap2 vbp x3p x3p sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMN3N_1 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_2 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_3 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_4 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_5 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_6 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_7 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_8 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_9 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_10 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_11 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_12 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_13 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_14 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_15 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_16 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_17 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_18 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_19 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_20 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_21 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_22 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_23 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_24 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_25 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_26 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_27 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_28 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_29 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_30 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_31 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_32 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_33 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_34 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_35 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_36 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_37 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_38 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_39 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_40 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_41 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_42 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_43 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_44 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_45 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_46 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_47 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_48 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_49 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_50 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_51 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_52 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_53 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_54 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_55 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_56 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_57 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_58 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_59 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_60 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_61 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_62 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_63 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_64 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_65 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_66 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_67 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_68 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_69 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_70 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_71 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_72 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_73 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_74 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_75 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_76 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_77 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_78 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_79 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMN3N_80 vdd vdd x3n x3n sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMP3N_1 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP3N_2 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP3N_3 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMP3N_4 tap5 vbp x3n x3n sky130_fd_pr__pfet_01v8_lvt W=3.2 L=4
XMT3_1 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT3_2 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT3_3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT3_4 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT3_5 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
XMT3_6 tail3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4.1 L=4
* REPLICA
XMNR_1 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_2 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_3 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_4 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_5 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_6 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_7 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_8 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_9 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_10 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_11 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_12 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMNR_13 vdd vdd xr xr sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMPR_1 vbp vbp xr xr sky130_fd_pr__pfet_01v8_lvt W=5.8 L=4
XMSR_1 vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=3.2 L=4
* MIRROR AND BRANCH
XMM1_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMM1_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMM1_3 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMM1_4 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMM1_5 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMM1_6 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMM1_7 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMM1_8 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_1 iref vdd vbn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1
XMI1_2 iref vdd vbn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1
XMI2_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4.8 L=1
XMI3_1_1 vbn vbn mi3_1_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_1_2 mi3_1_1 vbn mi3_1_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_1_3 mi3_1_2 vbn mi3_1_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_1_4 mi3_1_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_2_1 vbn vbn mi3_2_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_2_2 mi3_2_1 vbn mi3_2_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_2_3 mi3_2_2 vbn mi3_2_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_2_4 mi3_2_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_3_1 vbn vbn mi3_3_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_3_2 mi3_3_1 vbn mi3_3_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_3_3 mi3_3_2 vbn mi3_3_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_3_4 mi3_3_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_4_1 vbn vbn mi3_4_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_4_2 mi3_4_1 vbn mi3_4_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_4_3 mi3_4_2 vbn mi3_4_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMI3_4_4 mi3_4_3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
.ends ring
