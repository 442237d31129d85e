shaper settling after triangle steps

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* ENABLE AND CODE
* Codes 96, 112, 127, 111, 95, then 31, 15, 0, 16, 32, then 64, 127, 63, 31, 0, 64, each held
* tstep from tfirst on, with 1 ns edges through 100 ohm into kit buffers. The first run holds
* the steps of fclk/64, octant boundaries included. The second holds steps of 32 and 64 codes
* each way, as tw = 2^19 and 2^20 make them.
.param tfirst = 300n
.param tstep = 250n
venable enable_source 0 {vdd}
renable enable_source enable_pad 100
xenable enable_pad 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_4
vbit0 bit0 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0 2800n 0 2801n {vdd} 3550n {vdd} 3551n 0)
vbit1 bit1 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0 2800n 0 2801n {vdd} 3550n {vdd} 3551n 0)
vbit2 bit2 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0 2800n 0 2801n {vdd} 3550n {vdd} 3551n 0)
vbit3 bit3 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0 2800n 0 2801n {vdd} 3550n {vdd} 3551n 0)
vbit4 bit4 0 pwl(0 0 300n 0 301n {vdd} 800n {vdd} 801n 0 1050n 0 1051n {vdd} 1550n {vdd} 1551n 0 2050n 0
+ 2051n {vdd} 2300n {vdd} 2301n 0 2800n 0 2801n {vdd} 3550n {vdd} 3551n 0)
vbit5 bit5 0 pwl(0 {vdd} 1050n {vdd} 1051n 0 2300n 0 2301n {vdd} 2550n {vdd} 2551n 0 2800n 0 2801n {vdd}
+ 3300n {vdd} 3301n 0)
vbit6 bit6 0 pwl(0 {vdd} 1300n {vdd} 1301n 0 2550n 0 2551n {vdd} 3050n {vdd} 3051n 0 3800n 0 3801n {vdd})
rbit0 bit0 pad0 100
rbit1 bit1 pad1 100
rbit2 bit2 pad2 100
rbit3 bit3 pad3 100
rbit4 bit4 pad4 100
rbit5 bit5 pad5 100
rbit6 bit6 pad6 100
xd0 pad0 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_2
xd1 pad1 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_2
xd2 pad2 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_2
xd3 pad3 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_2
xd4 pad4 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_2
xd5 pad5 0 0 dvdd dvdd d5 sky130_fd_sc_hd__buf_2
xd6 pad6 0 0 dvdd dvdd d6 sky130_fd_sc_hd__buf_2

* BIAS AND TRIANGLE
xreference avdd 0 en ib_dac ib_core rebquad_reference
xdac avdd 0 en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c rebquad_dac

* SHAPERS
x1 avdd 0 en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 rebquad_sine
x2 avdd 0 en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n rebquad_cosine

* LOADS
* The combiner's 2/0.15 switch in triode and 8.3 kohm load on every output. The next-stage
* capacitance is left out, because its pole is linear and common to all outputs and would
* hide the shaper residue.
vm_sp s_p sw_sp 0
xsw_sp sw_sp avdd ld_sp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_sp ld_sp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_sn s_n sw_sn 0
xsw_sn sw_sn avdd ld_sn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_sn ld_sn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_cp c_p sw_cp 0
xsw_cp sw_cp avdd ld_cp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_cp ld_cp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_cn c_n sw_cn 0
xsw_cn sw_cn avdd ld_cn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_cn ld_cn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9

.control
set num_threads=1

* PROBES
* One line a follower: its name, source, replica gate and drain. The source is read against
* the replica gate it tracks, so that the string's own common-mode settling drops out.
set followers = ( a i_cos2 tri x2.drain_a )
set followers = ( $followers b i_cos3 ref_c x2.drain_b )
set followers = ( $followers a2 i_cos4 tri x2.drain_a2 )
set followers = ( $followers b2 i_cos5 ref_c x2.drain_b2 )

save tri ref_s x1.xcore.common x2.xcore.copy d0 d1 d2 d3 d4 d5 d6
save vm_sp#branch vm_sn#branch vm_cp#branch vm_cn#branch
let k = 1
while k le $#followers
  let k = k + 1
  save $followers[$&k]
  let k = k + 1
  save $followers[$&k]
  let k = k + 1
  save $followers[$&k]
  let k = k + 1
end

tran 0.1n 4050n 0 0.1n

* RECORD
* the post script reads each step's residue from this record
let sine = i(vm_sp) - i(vm_sn)
let cosine = i(vm_cp) - i(vm_cn)
let sine_sum = i(vm_sp) + i(vm_sn)
let cosine_sum = i(vm_cp) + i(vm_cn)
let triangle = v(tri) - v(ref_s)
let pair_source = v(x1.xcore.common)
let copy_gate = v(x2.xcore.copy)
set columns = ( sine cosine sine_sum cosine_sum triangle pair_source copy_gate d0 d1 d2 d3 d4 d5 d6 )
let k = 1
while k le $#followers
  set name = $followers[$&k]
  let k = k + 1
  set source = $followers[$&k]
  let k = k + 1
  set gate = $followers[$&k]
  let k = k + 1
  set drain = $followers[$&k]
  let k = k + 1
  let source_{$name} = v({$source}) - v({$gate})
  let drain_{$name} = v({$drain})
  set columns = ( $columns source_{$name} drain_{$name} )
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata shaper_step.dat $columns
.endc
.end
