rebquad powered down, supply current after a transient

.include $ROOT/spice/rebquad.spice
.include $ROOT/benches/rebquad_next_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* The front end's input stage has its own supply, so avdd carries the IP alone.
vfront front 0 {vdd}

* CONTROL HELD LOW
* The logic holds its outputs low while en is low; kit buffers drive every input.
rlow low_pad 0 1k
xen low_pad 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_4
xneg_cos low_pad 0 0 dvdd dvdd neg_cos sky130_fd_sc_hd__buf_2
xneg_sin low_pad 0 0 dvdd dvdd neg_sin sky130_fd_sc_hd__buf_2
xsel low_pad 0 0 dvdd dvdd sel sky130_fd_sc_hd__buf_2
xd6 low_pad 0 0 dvdd dvdd d6 sky130_fd_sc_hd__buf_2
xd5 low_pad 0 0 dvdd dvdd d5 sky130_fd_sc_hd__buf_2
xd4 low_pad 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_2
xd3 low_pad 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_2
xd2 low_pad 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_2
xd1 low_pad 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_2
xd0 low_pad 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut avdd 0 en d0 d1 d2 d3 d4 d5 d6 sel neg_sin neg_cos sin_p sin_n cos_p cos_n rebquad

* NEXT-STAGE INPUTS
xnext_sin front 0 sin_p sin_n rebquad_next_stage
xnext_cos front 0 cos_p cos_n rebquad_next_stage

.control
set num_threads=1
save i(vavdd)
tran 1n 4u
meas tran avdd_current avg i(vavdd) from=2u to=4u
let avdd_current_na = -avdd_current * 1e9
echo "avdd_current_na = $&avdd_current_na"
.endc

.end
