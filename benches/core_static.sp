rebquad core static transfer over every code and octant

.include $ROOT/spice/rebquad.spice
.include $ROOT/spice/rebquad_reference.spice
.include $ROOT/spice/rebquad_dac.spice
.include $ROOT/benches/rebquad_next_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vfront front 0 {vdd}

* CODE AND OCTANT SEQUENCE
* One state every tstate, in the order a tuning word of 2^14 gives, so every
* code appears once in every octant. The levels change through kit buffers.
.param tstate=125n
.param tstart=4u
vcount count 0 pwl(0 0 {tstart} 0 {tstart+1024*tstate} 1024)
bcode code 0 v = floor(v(count)) - 128*floor(v(count)/128)
+ + (floor(v(count)/128) - 2*floor(v(count)/256))*(127 - 2*(floor(v(count)) - 128*floor(v(count)/128)))
boctant octant 0 v = floor(v(count)/128)
bd0 d0_level 0 v = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
bd1 d1_level 0 v = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
bd2 d2_level 0 v = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
bd3 d3_level 0 v = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
bd4 d4_level 0 v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
bd5 d5_level 0 v = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
bd6 d6_level 0 v = {vdd}*(floor(v(code)/64) - 2*floor(v(code)/128))
* sel = o1 ^ o0, neg_sin = o2, neg_cos = o2 ^ o1, as the octant decoder sets them
bsel sel_level 0 v = {vdd}*abs(floor(v(octant)/2) - 2*floor(v(octant)/4) - floor(v(octant)) + 2*floor(v(octant)/2))
bneg_sin neg_sin_level 0 v = {vdd}*floor(v(octant)/4)
bneg_cos neg_cos_level 0 v = {vdd}*abs(floor(v(octant)/4) - floor(v(octant)/2) + 2*floor(v(octant)/4))
xb0 d0_level 0 0 avdd avdd d0 sky130_fd_sc_hd__buf_2
xb1 d1_level 0 0 avdd avdd d1 sky130_fd_sc_hd__buf_2
xb2 d2_level 0 0 avdd avdd d2 sky130_fd_sc_hd__buf_2
xb3 d3_level 0 0 avdd avdd d3 sky130_fd_sc_hd__buf_2
xb4 d4_level 0 0 avdd avdd d4 sky130_fd_sc_hd__buf_2
xb5 d5_level 0 0 avdd avdd d5 sky130_fd_sc_hd__buf_2
xb6 d6_level 0 0 avdd avdd d6 sky130_fd_sc_hd__buf_2
xbsel sel_level 0 0 avdd avdd sel sky130_fd_sc_hd__buf_2
xbneg_sin neg_sin_level 0 0 avdd avdd neg_sin sky130_fd_sc_hd__buf_2
xbneg_cos neg_cos_level 0 0 avdd avdd neg_cos sky130_fd_sc_hd__buf_2
venable enable_source 0 pwl(0 0 1u 0 {1u+1n} {vdd})
renable enable_source enable_pad 100
xenable enable_pad 0 0 avdd avdd en sky130_fd_sc_hd__buf_4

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
save count sin_p sin_n cos_p cos_n
tran 1n 132.01u 0 10n
let sine = v(sin_p) - v(sin_n)
let cosine = v(cos_p) - v(cos_n)
wrdata core_static.dat sine cosine
.endc

.end
