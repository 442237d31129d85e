rebquad DAC and string: transfer over all codes, mid-scale step, supply current

* SUPPLIES
vdd avdd 0 {vdd}
vbias bias 0 {vdd}
ven enb 0 0
xen enb 0 0 avdd avdd en sky130_fd_sc_hd__inv_2

* CODE TO BITS THROUGH KIT INVERTERS
* The DC value sweeps every code, and the transient steps 63 to 64 (the major carry).
vcode code 0 dc 0 pwl(0 63 100n 63 100.2n 64)
bb0 nb0 0 v = {vdd} * (1 - (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2)))
bb1 nb1 0 v = {vdd} * (1 - (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4)))
bb2 nb2 0 v = {vdd} * (1 - (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8)))
bb3 nb3 0 v = {vdd} * (1 - (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16)))
bb4 nb4 0 v = {vdd} * (1 - (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32)))
bb5 nb5 0 v = {vdd} * (1 - (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64)))
bb6 nb6 0 v = {vdd} * (1 - (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128)))
xi0 nb0 0 0 avdd avdd d0 sky130_fd_sc_hd__inv_2
xi1 nb1 0 0 avdd avdd d1 sky130_fd_sc_hd__inv_2
xi2 nb2 0 0 avdd avdd d2 sky130_fd_sc_hd__inv_2
xi3 nb3 0 0 avdd avdd d3 sky130_fd_sc_hd__inv_2
xi4 nb4 0 0 avdd avdd d4 sky130_fd_sc_hd__inv_2
xi5 nb5 0 0 avdd avdd d5 sky130_fd_sc_hd__inv_2
xi6 nb6 0 0 avdd avdd d6 sky130_fd_sc_hd__inv_2

* INPUT CURRENT FROM A MIRROR LIKE THE REFERENCE'S SINK
iref bias nr 10u
xnr nr nr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
xns ib_dac nr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16

xdut avdd 0 en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c rebquad_dac

* SHAPER GATE LOAD TO THEIR COMMON SOURCE
vcs cs 0 1.1
xlt tri cs sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xls ref_s cs sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
option method=gear

* TRANSFER OVER ALL CODES
dc vcode 0 127 1
let vd = v(tri) - v(ref_s)
let n = v(code)
let nm = mean(n)
let vm = mean(vd)
let slope = mean((n - nm) * (vd - vm)) / mean((n - nm) * (n - nm))
let offset_lsb = (vm - slope * nm) / slope - 0.5
let v_x = 256 * slope
let inl = (vd - vm) / slope - (n - nm)
let inl_max_lsb = vecmax(abs(inl))
let dnl = (vd[1,127] - vd[0,126]) / slope - 1
let dnl_max_lsb = vecmax(abs(dnl))
let v_ref_c = mean(v(ref_c))
let phi_ratio = mean(v(ref_s) - v(ref_c)) / v_x
let i_supply_ua = -i(vdd)[64] * 1e6
print v_x offset_lsb inl_max_lsb dnl_max_lsb v_ref_c phi_ratio i_supply_ua

* MID-SCALE STEP
tran 0.05n 300n
let vs = v(tri) - v(ref_s)
meas tran v0 avg vs from=90n to=99n
meas tran v1 avg vs from=280n to=299n
* The switch glitch can overshoot, so tau comes from the last falls of the error
* through 1/e and 1/e^2 of the step.
let err = abs(vs - v1) / abs(v1 - v0)
meas tran t1 when err=0.3679 fall=last
meas tran t2 when err=0.1353 fall=last
let tau_tri_ns = (t2 - t1) * 1e9
meas tran v31 find vs at=131n
let residue_lsb = (v31 - v1) / (v1 - v0)
print tau_tri_ns residue_lsb
.endc
.end
