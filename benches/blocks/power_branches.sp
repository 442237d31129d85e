rebquad supply current of each branch, enabled and held at a mid code

.include $ROOT/spice/rebquad.spice
.include $ROOT/benches/rebquad_next_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The logic levels and the next stage have supplies of their own, so avdd carries the IP alone.
vavdd avdd 0 {vdd}
vlogic logic 0 {vdd}
vfront front 0 {vdd}

* ENABLE AT 0.2 US, CODE 64 IN OCTANT 0
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
xenable enable_source 0 0 logic logic en_b sky130_fd_sc_hd__inv_2
xenable_out en_b 0 0 logic logic en sky130_fd_sc_hd__inv_2
vhigh high 0 {vdd}
vlow low 0 0
xd6 low 0 0 logic logic d6 sky130_fd_sc_hd__inv_2
xd5 high 0 0 logic logic d5 sky130_fd_sc_hd__inv_2
xd4 high 0 0 logic logic d4 sky130_fd_sc_hd__inv_2
xd3 high 0 0 logic logic d3 sky130_fd_sc_hd__inv_2
xd2 high 0 0 logic logic d2 sky130_fd_sc_hd__inv_2
xd1 high 0 0 logic logic d1 sky130_fd_sc_hd__inv_2
xd0 high 0 0 logic logic d0 sky130_fd_sc_hd__inv_2
xsel high 0 0 logic logic sel sky130_fd_sc_hd__inv_2
xneg_sin high 0 0 logic logic neg_sin sky130_fd_sc_hd__inv_2
xneg_cos high 0 0 logic logic neg_cos sky130_fd_sc_hd__inv_2

xdut avdd 0 en d0 d1 d2 d3 d4 d5 d6 sel neg_sin neg_cos sin_p sin_n cos_p cos_n rebquad
xnext_sin front 0 sin_p sin_n rebquad_next_stage
xnext_cos front 0 cos_p cos_n rebquad_next_stage

* Device currents are read by name, which needs every device's current kept.
.option savecurrents

.control
set num_threads=1
option method=gear

* SETTLED STATE
* Read at the last point of a transient from the enable edge. An operating point with en
* high can rest with the reference at zero current.
tran 10n 6u

* BRANCHES
* One line a branch, the drain current of its devices at the last point. The lines sit in a
* plot of their own, so print all lists the avdd total and the branches alone. The reference's
* sinks are counted where avdd supplies them, in the DAC's input mirror and the bank diode.
setplot new
let avdd_ua = -1e6 * tran1.vavdd#branch[length(tran1.time) - 1]
let reference_loop_ua = 1e6 * abs(tran1.@m.xdut.xreference.xloop.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xreference.xloop.xm2a.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xreference.xloop.xm2b.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xreference.xloop.xm2c.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xreference.xloop.xm2d.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xreference.xloop.xmts.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xreference.xloop.xmt.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let dac_input_mirror_ua = 1e6 * abs(tran1.@m.xdut.xreference.xloop.xm5.msky130_fd_pr__nfet_01v8[id])[length(tran1.time) - 1]
let dac_array_ua = 1e6 * abs(tran1.@m.xdut.xdac.xh0.xm.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xh1.xm.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xs0.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xs1.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xs2.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xs3.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xs4.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xs5.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xdac.xs6.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let bank_diode_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xdiode.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let sine_tail_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xtail.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let sine_trims_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xsp.msky130_fd_pr__pfet_01v8_lvt[id] + tran1.@m.xdut.xsine.xcore.xsn.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let cp_constant_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xcp.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let cn_constant_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xcn.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let replica_sink_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xrep.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let feed_a_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let feed_b_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let feed_a2_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
let feed_b2_ua = 1e6 * abs(tran1.@m.xdut.xsine.xcore.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[id])[length(tran1.time) - 1]
print all
.endc
.end
