shaper DC transfer and headroom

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
vphase phase 0 0.25
btri 0 tri i = 2*v(phase)*97.6u*{scale}*i(vref_meter)*v(en)/{vdd}
brefs 0 ref_s i = (1-2*v(phase))*97.6u*{scale}*i(vref_meter)*v(en)/{vdd}
xr_tri tri ref_s 0 sky130_fd_pr__res_generic_nd w=1 l=21.19
xr_phi ref_s ref_c 0 sky130_fd_pr__res_generic_nd w=1 l=0.517
xr_bot ref_c 0 0 sky130_fd_pr__res_generic_nd w=1 l=21.71

* SHAPERS
vm_avdd vdd avdd 0
x1 avdd 0 en ib_core tri ref_s s_p s_n i_cos0 i_cos1 i_cos2 i_cos3 rebquad_sine
x2 avdd 0 en i_cos0 i_cos1 i_cos2 i_cos3 tri ref_c c_p c_n rebquad_cosine

* LOADS
* Switch in triode and an 8.3 kohm high_po load on every output, as in the combiner.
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

* OPERATING POINT
op
let iref_ua = i(vref_meter)*1e6
echo "iref_ua = $&iref_ua"

* DEVICE PROBES
save @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vds] @m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vds] @m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.x2.xsink_diode.msky130_fd_pr__nfet_01v8[id]
save i_cos2 i_cos3 phase tri ref_s ref_c s_p s_n c_p c_n vm_sp#branch vm_sn#branch vm_cp#branch vm_cn#branch vm_avdd#branch

* TRANSFER
dc vphase 0.001953125 0.498046875 0.00390625
let x = v(phase)
let vx = (v(tri) - v(ref_s))/x
let v_x = mean(vx)
let v_ref_c = mean(v(ref_c))
let sine_ua = (i(vm_sp) - i(vm_sn))*1e6
let cos_ua = (i(vm_cp) - i(vm_cn))*1e6
let sine_ideal = 0.9083*(1.2204*x)*sqrt(2 - (1.2204*x)^2)
let cos_ideal = 1.0015*(1 - (1.0608*(x + 0.0122))^2)
let i0_ua = (mean(sine_ua*sine_ideal) + mean(cos_ua*cos_ideal))/(mean(sine_ideal^2) + mean(cos_ideal^2))
let sine_err = sine_ua/i0_ua - sine_ideal
let cos_err = cos_ua/i0_ua - cos_ideal
let sine_rms_err = sqrt(mean(sine_err^2))
let sine_max_err = vecmax(abs(sine_err))
let cos_rms_err = sqrt(mean(cos_err^2))
let cos_max_err = vecmax(abs(cos_err))
let sine_scale = mean(sine_ua*sine_ideal)/mean(sine_ideal^2)
let cos_scale = mean(cos_ua*cos_ideal)/mean(cos_ideal^2)
let tail_ua = mean(i(vm_sp) + i(vm_sn))*1e6
let cos_bias_ua = mean(i(vm_cp) - 2*@m.x2.xsink_diode.msky130_fd_pr__nfet_01v8[id])*1e6
let bank_ratio_err_pct = 100*(tail_ua/cos_bias_ua - 1)
let alpha_over_gamma_err_pct = 100*(sine_scale/cos_scale - 1)
let last = length(x) - 1
let boundary_err = sine_err[last] - cos_err[last]
let supply_ua = mean(i(vm_avdd))*1e6
echo "supply_ua = $&supply_ua"
echo "v_x = $&v_x"
echo "v_ref_c = $&v_ref_c"
echo "i0_ua = $&i0_ua"
echo "sine_rms_err = $&sine_rms_err"
echo "sine_max_err = $&sine_max_err"
echo "cos_rms_err = $&cos_rms_err"
echo "cos_max_err = $&cos_max_err"
echo "tail_ua = $&tail_ua"
echo "bank_ratio_err_pct = $&bank_ratio_err_pct"
echo "alpha_over_gamma_err_pct = $&alpha_over_gamma_err_pct"
echo "boundary_err = $&boundary_err"

* HEADROOM
let sine_pair_p_ov = vecmin(abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vth]))
let sine_pair_p_sat = vecmin(abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sine_pair_p_ov_min = $&sine_pair_p_ov"
echo "sine_pair_p_sat_min = $&sine_pair_p_sat"
let sine_pair_n_ov = vecmin(abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vth]))
let sine_pair_n_sat = vecmin(abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sine_pair_n_ov_min = $&sine_pair_n_ov"
echo "sine_pair_n_sat_min = $&sine_pair_n_sat"
let sine_tail_ov = vecmin(abs(@m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vth]))
let sine_tail_sat = vecmin(abs(@m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sine_tail_ov_min = $&sine_tail_ov"
echo "sine_tail_sat_min = $&sine_tail_sat"
let sine_tail_casc_ov = vecmin(abs(@m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vth]))
let sine_tail_casc_sat = vecmin(abs(@m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sine_tail_casc_ov_min = $&sine_tail_casc_ov"
echo "sine_tail_casc_sat_min = $&sine_tail_casc_sat"
let sine_cp_ov = vecmin(abs(@m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vth]))
let sine_cp_sat = vecmin(abs(@m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sine_cp_ov_min = $&sine_cp_ov"
echo "sine_cp_sat_min = $&sine_cp_sat"
let sine_cp_casc_ov = vecmin(abs(@m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vth]))
let sine_cp_casc_sat = vecmin(abs(@m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sine_cp_casc_ov_min = $&sine_cp_casc_ov"
echo "sine_cp_casc_sat_min = $&sine_cp_casc_sat"
let cos_cp_casc_ov = vecmin(abs(@m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vth]))
let cos_cp_casc_sat = vecmin(abs(@m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xcp_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cos_cp_casc_ov_min = $&cos_cp_casc_ov"
echo "cos_cp_casc_sat_min = $&cos_cp_casc_sat"
let cos_rep_a_ov = vecmin(abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth]))
let cos_rep_a_sat = vecmin(abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cos_rep_a_ov_min = $&cos_rep_a_ov"
echo "cos_rep_a_sat_min = $&cos_rep_a_sat"
let cos_sq_a_ov = vecmin(abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth]))
let cos_sq_a_sat = vecmin(abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cos_sq_a_ov_min = $&cos_sq_a_ov"
echo "cos_sq_a_sat_min = $&cos_sq_a_sat"
let cos_rep_b_ov = vecmin(abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth]))
let cos_rep_b_sat = vecmin(abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cos_rep_b_ov_min = $&cos_rep_b_ov"
echo "cos_rep_b_sat_min = $&cos_rep_b_sat"
let cos_sq_b_ov = vecmin(abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth]))
let cos_sq_b_sat = vecmin(abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cos_sq_b_ov_min = $&cos_sq_b_ov"
echo "cos_sq_b_sat_min = $&cos_sq_b_sat"
let cos_sink_a_sat = vecmin(@m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vdsat])
echo "cos_sink_a_sat_min = $&cos_sink_a_sat"
let cos_sink_b_sat = vecmin(@m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vdsat])
echo "cos_sink_b_sat_min = $&cos_sink_b_sat"
let cos_shunt_a_ov = vecmin(@m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
echo "cos_shunt_a_ov_min = $&cos_shunt_a_ov"
let cos_shunt_b_ov = vecmin(@m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
echo "cos_shunt_b_ov_min = $&cos_shunt_b_ov"
wrdata shaper_dc.txt x sine_ua cos_ua sine_err cos_err v(i_cos2) v(i_cos3)

* POWERED DOWN
alter ven dc = 0
op
let i_off_na = i(vm_avdd)*1e9
echo "i_off_na = $&i_off_na"
.endc
.end
