shaper settling after triangle steps

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* ENABLE AND CODE
* Codes 96, 112, 127, 111, 95, then 31, 15, 0, 16, 32, 250 ns each, with 1 ns edges through
* 100 ohm into kit buffers. These are the steps of fclk/64, octant boundaries included.
venable enable_source 0 {vdd}
renable enable_source enable_pad 100
xenable enable_pad 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_4
vbit0 bit0 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0)
vbit1 bit1 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0)
vbit2 bit2 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0)
vbit3 bit3 0 pwl(0 0 550n 0 551n {vdd} 1800n {vdd} 1801n 0)
vbit4 bit4 0 pwl(0 0 300n 0 301n {vdd} 800n {vdd} 801n 0 1050n 0 1051n {vdd} 1550n {vdd} 1551n 0 2050n 0 2051n {vdd} 2300n {vdd} 2301n 0)
vbit5 bit5 0 pwl(0 {vdd} 1050n {vdd} 1051n 0 2300n 0 2301n {vdd})
vbit6 bit6 0 pwl(0 {vdd} 1300n {vdd} 1301n 0)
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
x1 avdd 0 en ib_core tri ref_s s_p s_n c_p c_n i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 rebquad_sine
x2 avdd 0 en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 tri ref_c c_p c_n rebquad_cosine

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
save tri ref_s vm_sp#branch vm_sn#branch vm_cp#branch vm_cn#branch
tran 0.1n 2550n 0 0.1n
let sine = i(vm_sp) - i(vm_sn)
let cos = i(vm_cp) - i(vm_cn)

* RESIDUE AT MID-INTERVAL
* each step's output 31.25 ns after the code edge, against its value 245 ns after it, over I0
meas tran i0 find cos at=2045n
let worst = 0
meas tran sine_mid_96_112 find sine at=331.25n
meas tran sine_end_96_112 find sine at=545n
let sine_residue_96_112 = (sine_mid_96_112 - sine_end_96_112)/i0
echo "sine_residue_96_112 = $&sine_residue_96_112"
if abs(sine_residue_96_112) > worst
  let worst = abs(sine_residue_96_112)
end
meas tran cos_mid_96_112 find cos at=331.25n
meas tran cos_end_96_112 find cos at=545n
let cos_residue_96_112 = (cos_mid_96_112 - cos_end_96_112)/i0
echo "cos_residue_96_112 = $&cos_residue_96_112"
if abs(cos_residue_96_112) > worst
  let worst = abs(cos_residue_96_112)
end
meas tran sine_mid_112_127 find sine at=581.25n
meas tran sine_end_112_127 find sine at=795n
let sine_residue_112_127 = (sine_mid_112_127 - sine_end_112_127)/i0
echo "sine_residue_112_127 = $&sine_residue_112_127"
if abs(sine_residue_112_127) > worst
  let worst = abs(sine_residue_112_127)
end
meas tran cos_mid_112_127 find cos at=581.25n
meas tran cos_end_112_127 find cos at=795n
let cos_residue_112_127 = (cos_mid_112_127 - cos_end_112_127)/i0
echo "cos_residue_112_127 = $&cos_residue_112_127"
if abs(cos_residue_112_127) > worst
  let worst = abs(cos_residue_112_127)
end
meas tran sine_mid_127_111 find sine at=831.25n
meas tran sine_end_127_111 find sine at=1045n
let sine_residue_127_111 = (sine_mid_127_111 - sine_end_127_111)/i0
echo "sine_residue_127_111 = $&sine_residue_127_111"
if abs(sine_residue_127_111) > worst
  let worst = abs(sine_residue_127_111)
end
meas tran cos_mid_127_111 find cos at=831.25n
meas tran cos_end_127_111 find cos at=1045n
let cos_residue_127_111 = (cos_mid_127_111 - cos_end_127_111)/i0
echo "cos_residue_127_111 = $&cos_residue_127_111"
if abs(cos_residue_127_111) > worst
  let worst = abs(cos_residue_127_111)
end
meas tran sine_mid_111_95 find sine at=1081.25n
meas tran sine_end_111_95 find sine at=1295n
let sine_residue_111_95 = (sine_mid_111_95 - sine_end_111_95)/i0
echo "sine_residue_111_95 = $&sine_residue_111_95"
if abs(sine_residue_111_95) > worst
  let worst = abs(sine_residue_111_95)
end
meas tran cos_mid_111_95 find cos at=1081.25n
meas tran cos_end_111_95 find cos at=1295n
let cos_residue_111_95 = (cos_mid_111_95 - cos_end_111_95)/i0
echo "cos_residue_111_95 = $&cos_residue_111_95"
if abs(cos_residue_111_95) > worst
  let worst = abs(cos_residue_111_95)
end
meas tran sine_mid_31_15 find sine at=1581.25n
meas tran sine_end_31_15 find sine at=1795n
let sine_residue_31_15 = (sine_mid_31_15 - sine_end_31_15)/i0
echo "sine_residue_31_15 = $&sine_residue_31_15"
if abs(sine_residue_31_15) > worst
  let worst = abs(sine_residue_31_15)
end
meas tran cos_mid_31_15 find cos at=1581.25n
meas tran cos_end_31_15 find cos at=1795n
let cos_residue_31_15 = (cos_mid_31_15 - cos_end_31_15)/i0
echo "cos_residue_31_15 = $&cos_residue_31_15"
if abs(cos_residue_31_15) > worst
  let worst = abs(cos_residue_31_15)
end
meas tran sine_mid_15_0 find sine at=1831.25n
meas tran sine_end_15_0 find sine at=2045n
let sine_residue_15_0 = (sine_mid_15_0 - sine_end_15_0)/i0
echo "sine_residue_15_0 = $&sine_residue_15_0"
if abs(sine_residue_15_0) > worst
  let worst = abs(sine_residue_15_0)
end
meas tran cos_mid_15_0 find cos at=1831.25n
meas tran cos_end_15_0 find cos at=2045n
let cos_residue_15_0 = (cos_mid_15_0 - cos_end_15_0)/i0
echo "cos_residue_15_0 = $&cos_residue_15_0"
if abs(cos_residue_15_0) > worst
  let worst = abs(cos_residue_15_0)
end
meas tran sine_mid_0_16 find sine at=2081.25n
meas tran sine_end_0_16 find sine at=2295n
let sine_residue_0_16 = (sine_mid_0_16 - sine_end_0_16)/i0
echo "sine_residue_0_16 = $&sine_residue_0_16"
if abs(sine_residue_0_16) > worst
  let worst = abs(sine_residue_0_16)
end
meas tran cos_mid_0_16 find cos at=2081.25n
meas tran cos_end_0_16 find cos at=2295n
let cos_residue_0_16 = (cos_mid_0_16 - cos_end_0_16)/i0
echo "cos_residue_0_16 = $&cos_residue_0_16"
if abs(cos_residue_0_16) > worst
  let worst = abs(cos_residue_0_16)
end
meas tran sine_mid_16_32 find sine at=2331.25n
meas tran sine_end_16_32 find sine at=2545n
let sine_residue_16_32 = (sine_mid_16_32 - sine_end_16_32)/i0
echo "sine_residue_16_32 = $&sine_residue_16_32"
if abs(sine_residue_16_32) > worst
  let worst = abs(sine_residue_16_32)
end
meas tran cos_mid_16_32 find cos at=2331.25n
meas tran cos_end_16_32 find cos at=2545n
let cos_residue_16_32 = (cos_mid_16_32 - cos_end_16_32)/i0
echo "cos_residue_16_32 = $&cos_residue_16_32"
if abs(cos_residue_16_32) > worst
  let worst = abs(cos_residue_16_32)
end
echo "residue_max = $&worst"
.endc
.end
