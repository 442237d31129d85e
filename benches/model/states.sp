rebquad model characterisation: outputs over a sequence of logic states, one a clock

.include $ROOT/spice/rebquad.spice
.include $ROOT/benches/rebquad_next_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include levels.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vfront front 0 {vdd}

* LOGIC OUTPUT STAGE
* levels.spice holds d0..d6, sel, neg_sin and neg_cos of the sequence as sources with the
* logic's 0.2 ns edges, and the run's tstop and maximum step. The levels reach the circuit
* through 100 ohm and kit buffers.
rd0 d0_level d0_pad 100
rd1 d1_level d1_pad 100
rd2 d2_level d2_pad 100
rd3 d3_level d3_pad 100
rd4 d4_level d4_pad 100
rd5 d5_level d5_pad 100
rd6 d6_level d6_pad 100
rsel sel_level sel_pad 100
rneg_sin neg_sin_level neg_sin_pad 100
rneg_cos neg_cos_level neg_cos_pad 100
xd0 d0_pad 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_2
xd1 d1_pad 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_2
xd2 d2_pad 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_2
xd3 d3_pad 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_2
xd4 d4_pad 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_2
xd5 d5_pad 0 0 dvdd dvdd d5 sky130_fd_sc_hd__buf_2
xd6 d6_pad 0 0 dvdd dvdd d6 sky130_fd_sc_hd__buf_2
xsel sel_pad 0 0 dvdd dvdd sel sky130_fd_sc_hd__buf_2
xneg_sin neg_sin_pad 0 0 dvdd dvdd neg_sin sky130_fd_sc_hd__buf_2
xneg_cos neg_cos_pad 0 0 dvdd dvdd neg_cos sky130_fd_sc_hd__buf_2
venable enable_level 0 {dvdd}
renable enable_level enable_pad 100
xenable enable_pad 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
xdut avdd 0 en d0 d1 d2 d3 d4 d5 d6 sel neg_sin neg_cos sin_p sin_n cos_p cos_n rebquad

* NEXT-STAGE INPUTS
xnext_sin front 0 sin_p sin_n rebquad_next_stage
xnext_cos front 0 cos_p cos_n rebquad_next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu
save sin_p sin_n cos_p cos_n xdut.tri xdut.ref_s
tran 1n $&tstop 0 $&tmax
let sine = v(sin_p) - v(sin_n)
let cosine = v(cos_p) - v(cos_n)
let difference = v(xdut.tri) - v(xdut.ref_s)
wrdata states.dat sine cosine difference
.endc

.end
