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
xdiodep vdd vdd xp xp sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode} m=4
xdioden vdd vdd xn xn sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode} m=4
xloadp outp vbp xp xp sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload} m=3
xloadn outn vbp xn xn sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload} m=3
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
xdiode vdd vdd x x sky130_fd_pr__nfet_01v8_lvt w={wdiode} l={ldiode} m=2
xload vbp vbp x x sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload} m=1
.ends

* TAIL MIRROR
.subckt mirror vbn tail1 tail2 tail3
xinput vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror} m=2
xtail1 tail1 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror} m=2
xtail2 tail2 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror} m=2
xtail3 tail3 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmirror} l={lmirror} m=2
.ends
