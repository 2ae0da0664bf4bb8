* Bench-only subcircuits, included in every simulation by signoff/osc.toml ([spice] include)

* REFERENCE MIRROR
* A pfet_01v8_lvt mirror from its own supply feeds iref, as an on-chip reference would.
* The 150 nA sink is ideal; it stands for the reference core, which is not part of the block.
.subckt reference_mirror out supply
iset gate 0 150n
xdiode gate gate supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xout drain gate supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=8
vsense drain out 0
.ends reference_mirror

* TAP LOAD
* The buffer input (two gain stages, one input device of each on either tap) and two interpolator-slice
* input pairs on a stage's two taps, for benches of the ring core alone. Their tails are mirror copies
* on vbn, as the buffer's and the interpolator's unit cells are, and their drains sit on the bench
* supply, so the load draws nothing from the block's vdd.
.subckt tap_load positive negative supply bias
xbuffer_a_p supply positive buffer_a_tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xbuffer_a_n supply negative buffer_a_tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xbuffer_a_tail buffer_a_tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4
xbuffer_b_p supply negative buffer_b_tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xbuffer_b_n supply positive buffer_b_tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xbuffer_b_tail buffer_b_tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4
xslices positive negative supply bias slice_load
.ends tap_load

* SLICE LOAD
* Two interpolator-slice input pairs on a stage's two taps, the load that every tap sees in use
.subckt slice_load positive negative supply bias
xslice_a_p supply positive slice_a_tail 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xslice_a_n supply negative slice_a_tail 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xslice_a_tail slice_a_tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4
xslice_b_p supply positive slice_b_tail 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xslice_b_n supply negative slice_b_tail 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xslice_b_tail slice_b_tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4
.ends slice_load
