shaper settling after triangle steps

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* BENCH REFERENCE
* A square-law loop of the reference's device and resistor types, so every bench current
* scales as 1/(k' R^2) over the corners. Its tt current normalises the scale to 1.
xref_m1 ref_g ref_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
xref_m2 ref_nb ref_g ref_s2 ref_s2 sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=81.2 ps=81.2 nf=1
xref_r vdd ref_s2 0 sky130_fd_pr__res_generic_nd w=1 l=204
xref_n1 ref_g ref_nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
xref_n2 ref_nb ref_nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
xref_m3 ref_out ref_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
vref_meter ref_out ref_hold 0
vref_hold ref_hold 0 0.9
.nodeset v(ref_g)=1.0 v(ref_nb)=0.6
.param iref_tt=11.659u
.param scale='1/iref_tt'

* CORE BIAS
xib_r ib_core ib_sink 0 sky130_fd_pr__res_generic_nd w=1 l=8
bib ib_sink 0 i = 10u*{scale}*i(vref_meter)*v(en)/{vdd}

* TRIANGLE STRING
* 2.5 kohm, 61 ohm and 2.56 kohm of n+ diffusion carry 97.6 uA full scale, for V_X = 0.488 V
* and V(ref_c) = 0.25 V at tt.
* Codes 99, 115, 99, 111, 127, 111, each step a 1 ns current edge, 500 ns apart.
vphase phase 0 pwl(0 0.38867 300n 0.38867 301n 0.45117 800n 0.45117 801n 0.38867 1300n 0.38867 1301n 0.43555 1800n 0.43555 1801n 0.49805 2300n 0.49805 2301n 0.43555)
btri 0 tri i = 2*v(phase)*97.6u*{scale}*i(vref_meter)*v(en)/{vdd}
brefs 0 ref_s i = (1-2*v(phase))*97.6u*{scale}*i(vref_meter)*v(en)/{vdd}
xr_tri tri ref_s 0 sky130_fd_pr__res_generic_nd w=1 l=21.19
xr_phi ref_s ref_c 0 sky130_fd_pr__res_generic_nd w=1 l=0.517
xr_bot ref_c 0 0 sky130_fd_pr__res_generic_nd w=1 l=21.71

* DAC OUTPUT STAND-IN
xc_tri tri 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc_refs ref_s 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* SHAPERS
x1 vdd 0 en ib_core tri ref_s s_p s_n i_cos0 i_cos1 i_cos2 i_cos3 rebquad_sine
x2 vdd 0 en i_cos0 i_cos1 i_cos2 i_cos3 tri ref_c c_p c_n rebquad_cosine

* LOADS
* Switch in triode and an 8.3 kohm high_po load on every output. The next-stage capacitance is
* left out, because its pole is linear and common to all outputs and would hide the shaper residue.
vm_sp s_p sw_sp 0
xsw_sp sw_sp vdd ld_sp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=1
xrl_sp ld_sp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_sn s_n sw_sn 0
xsw_sn sw_sn vdd ld_sn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=1
xrl_sn ld_sn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_cp c_p sw_cp 0
xsw_cp sw_cp vdd ld_cp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=1
xrl_cp ld_cp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_cn c_n sw_cn 0
xsw_cn sw_cn vdd ld_cn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=1
xrl_cn ld_cn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9

.control
set num_threads=1
save tri ref_s vm_sp#branch vm_sn#branch vm_cp#branch vm_cn#branch
tran 0.1n 2800n 0 0.1n
let sine = i(vm_sp) - i(vm_sn)
let cos = i(vm_cp) - i(vm_cn)
let sp = i(vm_sp)
let sn = i(vm_sn)
let cp = i(vm_cp)
let cn = i(vm_cn)
meas tran sine_up_99_115_mid find sine at=3.32e-07
meas tran sine_up_99_115_end find sine at=7.98e-07
meas tran sine_up_99_115_pre find sine at=2.98e-07
let sine_up_99_115_residue = (sine_up_99_115_mid - sine_up_99_115_end)/30u
echo "sine_up_99_115_residue = $&sine_up_99_115_residue"
meas tran cos_up_99_115_mid find cos at=3.32e-07
meas tran cos_up_99_115_end find cos at=7.98e-07
meas tran cos_up_99_115_pre find cos at=2.98e-07
let cos_up_99_115_residue = (cos_up_99_115_mid - cos_up_99_115_end)/30u
echo "cos_up_99_115_residue = $&cos_up_99_115_residue"
meas tran sp_up_99_115_mid find sp at=3.32e-07
meas tran sp_up_99_115_end find sp at=7.98e-07
meas tran sp_up_99_115_pre find sp at=2.98e-07
let sp_up_99_115_residue = (sp_up_99_115_mid - sp_up_99_115_end)/30u
echo "sp_up_99_115_residue = $&sp_up_99_115_residue"
meas tran sn_up_99_115_mid find sn at=3.32e-07
meas tran sn_up_99_115_end find sn at=7.98e-07
meas tran sn_up_99_115_pre find sn at=2.98e-07
let sn_up_99_115_residue = (sn_up_99_115_mid - sn_up_99_115_end)/30u
echo "sn_up_99_115_residue = $&sn_up_99_115_residue"
meas tran cp_up_99_115_mid find cp at=3.32e-07
meas tran cp_up_99_115_end find cp at=7.98e-07
meas tran cp_up_99_115_pre find cp at=2.98e-07
let cp_up_99_115_residue = (cp_up_99_115_mid - cp_up_99_115_end)/30u
echo "cp_up_99_115_residue = $&cp_up_99_115_residue"
meas tran cn_up_99_115_mid find cn at=3.32e-07
meas tran cn_up_99_115_end find cn at=7.98e-07
meas tran cn_up_99_115_pre find cn at=2.98e-07
let cn_up_99_115_residue = (cn_up_99_115_mid - cn_up_99_115_end)/30u
echo "cn_up_99_115_residue = $&cn_up_99_115_residue"
meas tran sine_down_115_99_mid find sine at=8.32e-07
meas tran sine_down_115_99_end find sine at=1.298e-06
meas tran sine_down_115_99_pre find sine at=7.98e-07
let sine_down_115_99_residue = (sine_down_115_99_mid - sine_down_115_99_end)/30u
echo "sine_down_115_99_residue = $&sine_down_115_99_residue"
meas tran cos_down_115_99_mid find cos at=8.32e-07
meas tran cos_down_115_99_end find cos at=1.298e-06
meas tran cos_down_115_99_pre find cos at=7.98e-07
let cos_down_115_99_residue = (cos_down_115_99_mid - cos_down_115_99_end)/30u
echo "cos_down_115_99_residue = $&cos_down_115_99_residue"
meas tran sp_down_115_99_mid find sp at=8.32e-07
meas tran sp_down_115_99_end find sp at=1.298e-06
meas tran sp_down_115_99_pre find sp at=7.98e-07
let sp_down_115_99_residue = (sp_down_115_99_mid - sp_down_115_99_end)/30u
echo "sp_down_115_99_residue = $&sp_down_115_99_residue"
meas tran sn_down_115_99_mid find sn at=8.32e-07
meas tran sn_down_115_99_end find sn at=1.298e-06
meas tran sn_down_115_99_pre find sn at=7.98e-07
let sn_down_115_99_residue = (sn_down_115_99_mid - sn_down_115_99_end)/30u
echo "sn_down_115_99_residue = $&sn_down_115_99_residue"
meas tran cp_down_115_99_mid find cp at=8.32e-07
meas tran cp_down_115_99_end find cp at=1.298e-06
meas tran cp_down_115_99_pre find cp at=7.98e-07
let cp_down_115_99_residue = (cp_down_115_99_mid - cp_down_115_99_end)/30u
echo "cp_down_115_99_residue = $&cp_down_115_99_residue"
meas tran cn_down_115_99_mid find cn at=8.32e-07
meas tran cn_down_115_99_end find cn at=1.298e-06
meas tran cn_down_115_99_pre find cn at=7.98e-07
let cn_down_115_99_residue = (cn_down_115_99_mid - cn_down_115_99_end)/30u
echo "cn_down_115_99_residue = $&cn_down_115_99_residue"
meas tran sine_up_111_127_mid find sine at=1.832e-06
meas tran sine_up_111_127_end find sine at=2.298e-06
meas tran sine_up_111_127_pre find sine at=1.798e-06
let sine_up_111_127_residue = (sine_up_111_127_mid - sine_up_111_127_end)/30u
echo "sine_up_111_127_residue = $&sine_up_111_127_residue"
meas tran cos_up_111_127_mid find cos at=1.832e-06
meas tran cos_up_111_127_end find cos at=2.298e-06
meas tran cos_up_111_127_pre find cos at=1.798e-06
let cos_up_111_127_residue = (cos_up_111_127_mid - cos_up_111_127_end)/30u
echo "cos_up_111_127_residue = $&cos_up_111_127_residue"
meas tran sp_up_111_127_mid find sp at=1.832e-06
meas tran sp_up_111_127_end find sp at=2.298e-06
meas tran sp_up_111_127_pre find sp at=1.798e-06
let sp_up_111_127_residue = (sp_up_111_127_mid - sp_up_111_127_end)/30u
echo "sp_up_111_127_residue = $&sp_up_111_127_residue"
meas tran sn_up_111_127_mid find sn at=1.832e-06
meas tran sn_up_111_127_end find sn at=2.298e-06
meas tran sn_up_111_127_pre find sn at=1.798e-06
let sn_up_111_127_residue = (sn_up_111_127_mid - sn_up_111_127_end)/30u
echo "sn_up_111_127_residue = $&sn_up_111_127_residue"
meas tran cp_up_111_127_mid find cp at=1.832e-06
meas tran cp_up_111_127_end find cp at=2.298e-06
meas tran cp_up_111_127_pre find cp at=1.798e-06
let cp_up_111_127_residue = (cp_up_111_127_mid - cp_up_111_127_end)/30u
echo "cp_up_111_127_residue = $&cp_up_111_127_residue"
meas tran cn_up_111_127_mid find cn at=1.832e-06
meas tran cn_up_111_127_end find cn at=2.298e-06
meas tran cn_up_111_127_pre find cn at=1.798e-06
let cn_up_111_127_residue = (cn_up_111_127_mid - cn_up_111_127_end)/30u
echo "cn_up_111_127_residue = $&cn_up_111_127_residue"
meas tran sine_down_127_111_mid find sine at=2.332e-06
meas tran sine_down_127_111_end find sine at=2.798e-06
meas tran sine_down_127_111_pre find sine at=2.298e-06
let sine_down_127_111_residue = (sine_down_127_111_mid - sine_down_127_111_end)/30u
echo "sine_down_127_111_residue = $&sine_down_127_111_residue"
meas tran cos_down_127_111_mid find cos at=2.332e-06
meas tran cos_down_127_111_end find cos at=2.798e-06
meas tran cos_down_127_111_pre find cos at=2.298e-06
let cos_down_127_111_residue = (cos_down_127_111_mid - cos_down_127_111_end)/30u
echo "cos_down_127_111_residue = $&cos_down_127_111_residue"
meas tran sp_down_127_111_mid find sp at=2.332e-06
meas tran sp_down_127_111_end find sp at=2.798e-06
meas tran sp_down_127_111_pre find sp at=2.298e-06
let sp_down_127_111_residue = (sp_down_127_111_mid - sp_down_127_111_end)/30u
echo "sp_down_127_111_residue = $&sp_down_127_111_residue"
meas tran sn_down_127_111_mid find sn at=2.332e-06
meas tran sn_down_127_111_end find sn at=2.798e-06
meas tran sn_down_127_111_pre find sn at=2.298e-06
let sn_down_127_111_residue = (sn_down_127_111_mid - sn_down_127_111_end)/30u
echo "sn_down_127_111_residue = $&sn_down_127_111_residue"
meas tran cp_down_127_111_mid find cp at=2.332e-06
meas tran cp_down_127_111_end find cp at=2.798e-06
meas tran cp_down_127_111_pre find cp at=2.298e-06
let cp_down_127_111_residue = (cp_down_127_111_mid - cp_down_127_111_end)/30u
echo "cp_down_127_111_residue = $&cp_down_127_111_residue"
meas tran cn_down_127_111_mid find cn at=2.332e-06
meas tran cn_down_127_111_end find cn at=2.798e-06
meas tran cn_down_127_111_pre find cn at=2.298e-06
let cn_down_127_111_residue = (cn_down_127_111_mid - cn_down_127_111_end)/30u
echo "cn_down_127_111_residue = $&cn_down_127_111_residue"
.endc
.end
