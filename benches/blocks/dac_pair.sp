rebquad reference feeding the DAC: V_X against a square-law estimate of V_BS

* SUPPLIES
vdd avdd 0 {vdd}

* ENABLE AND CODE THROUGH KIT INVERTERS
* Enable at 1 us with code 127, then code 0 from 6 us.
vin ina 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xinv ina 0 0 avdd avdd en sky130_fd_sc_hd__inv_2
vcd nd 0 pwl(0 0 6u 0 6.002u {vdd})
xi0 nd 0 0 avdd avdd d0 sky130_fd_sc_hd__inv_2
xi1 nd 0 0 avdd avdd d1 sky130_fd_sc_hd__inv_2
xi2 nd 0 0 avdd avdd d2 sky130_fd_sc_hd__inv_2
xi3 nd 0 0 avdd avdd d3 sky130_fd_sc_hd__inv_2
xi4 nd 0 0 avdd avdd d4 sky130_fd_sc_hd__inv_2
xi5 nd 0 0 avdd avdd d5 sky130_fd_sc_hd__inv_2
xi6 nd 0 0 avdd avdd d6 sky130_fd_sc_hd__inv_2

* The DAC's input current and its own ground current (the whole string) are read through
* zero-volt sources.
xref avdd 0 en ib_ref ib_core rebquad_reference
vsd ib_dac ib_ref 0
vgd dac_gnd 0 0
xdac avdd dac_gnd en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c rebquad_dac

* SHAPER GATE LOAD TO THEIR COMMON SOURCE
vcs cs 0 1.1
xlt tri cs sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xls ref_s cs sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* SQUARE-LAW ESTIMATE OF V_BS
* Copies of alpha I0 = 2.725 ib_core and a quarter of it feed two devices sized like a
* sine pair device. Under a square law their Vsg differ by exactly V_BS / 2.
xdc ncore ncore avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
vsc ncore ib_core 0
xca sa ncore avdd avdd sky130_fd_pr__pfet_01v8_lvt w=21.8 l=8 ad=6.32 as=6.32 pd=44.76 ps=44.76
xcb sb ncore avdd avdd sky130_fd_pr__pfet_01v8_lvt w=5.45 l=8 ad=1.58 as=1.58 pd=12.06 ps=12.06
xpa 0 0 sa sa sky130_fd_pr__pfet_01v8_lvt w=53.6 l=8 ad=15.5 as=15.5 pd=108.4 ps=108.4
xpb 0 0 sb sb sky130_fd_pr__pfet_01v8_lvt w=53.6 l=8 ad=15.5 as=15.5 pd=108.4 ps=108.4

.control
set num_threads=1
option method=gear
save en ib_dac tri ref_s ref_c sa sb i(vsc) i(vdd) i(vsd) i(vgd)
tran 1n 8u
let vd = v(tri) - v(ref_s)
meas tran vd127 avg vd from=5.5u to=5.95u
meas tran vd0 avg vd from=7.8u to=7.95u
meas tran i_core avg i(vsc) from=5.5u to=5.95u
meas tran vsa avg v(sa) from=5.5u to=5.95u
meas tran vsb avg v(sb) from=5.5u to=5.95u
meas tran i_all avg i(vdd) from=5.5u to=5.95u
meas tran ton when v(en)=0.9 rise=1
let err = abs(vd - vd127) - 0.01 * vd127
meas tran tdac when err=0 fall=last from=1u to=5.9u
let dac_start_us = (tdac - ton) * 1e6
let v_x = (vd127 - vd0) * 256 / 127
let v_bs = 2 * (vsa - vsb)
let beta_est = v_x / v_bs
let i_core_ua = i_core * 1e6
let i_supply_ua = -i_all * 1e6
print v_x v_bs beta_est i_core_ua i_supply_ua dac_start_us

* RATIO ERRORS IN V_X / V_BS
* V_X follows ib_dac times the array-to-input ratio (257/25), and V_BS the square root of
* ib_core. Only the spread over the mismatch samples is judged, so the 10 uA design value
* stands in for the nominal current.
meas tran i_dac avg i(vsd) from=5.5u to=5.95u
meas tran i_string avg i(vgd) from=5.5u to=5.95u
let dac_ratio_err_pct = 100 * (i_string / i_dac / (257 / 25) - 1)
let ref_ratio_err_pct = 100 * (i_dac / sqrt(i_core * 10e-6) - 1)
let path_ratio_err_pct = dac_ratio_err_pct + ref_ratio_err_pct
print dac_ratio_err_pct ref_ratio_err_pct path_ratio_err_pct
.endc
.end
