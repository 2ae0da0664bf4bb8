* SIZES
.param vsup=0.9 itail=100n cload=10f
.param wpair=0.84 lpair=0.5
.param wdiode=2 ldiode=0.5
.param wload=2 lload=2
.param wmirror=2 lmirror=4

* STAGE
* MN sits in an isolated p-well tied to node x, so it has no body effect and the tail keeps its headroom.
.subckt stage inp inn outp outn tail vbp vdd
xpairp outn inp tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf=2
xpairn outp inn tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf=2
xdiodep_1 vdd vdd xp xp sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdiodep_2 vdd vdd xp xp sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdiodep_3 vdd vdd xp xp sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdiodep_4 vdd vdd xp xp sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdioden_1 vdd vdd xn xn sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdioden_2 vdd vdd xn xn sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdioden_3 vdd vdd xn xn sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdioden_4 vdd vdd xn xn sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xloadp_1 outp vbp xp xp sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
xloadp_2 outp vbp xp xp sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
xloadp_3 outp vbp xp xp sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
xloadn_1 outn vbp xn xn sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
xloadn_2 outn vbp xn xn sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
xloadn_3 outn vbp xn xn sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
.ends

* RING
.subckt ring o1p o1n o2p o2n o3p o3n tail1 tail2 tail3 vbp vdd
x1 o3n o3p o1p o1n tail1 vbp vdd stage
x2 o1p o1n o2p o2n tail2 vbp vdd stage
x3 o2p o2n o3p o3n tail3 vbp vdd stage
.ends

* REPLICA
* Half the MN units and a third of the MP units at a quarter of I_T. In weak inversion the stack obeys
* I_cap x I = const, so MP's capacity at the balanced branch current I_T/2 is 3 x 2 x (1/2)^2 = 1.5 times it.
.subckt replica vbp vdd
xdiode_1 vdd vdd x x sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xdiode_2 vdd vdd x x sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode}
xload vbp vbp x x sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
.ends

* TAIL MIRROR
.subckt mirror vbn tail1 tail2 tail3
xinput_1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
xinput_2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
xtail1_1 tail1 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
xtail1_2 tail1 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
xtail2_1 tail2 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
xtail2_2 tail2 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
xtail3_1 tail3 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
xtail3_2 tail3 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror}
.ends
