cosine follower loop gain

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
vphase phase 0 0.49805
btri 0 tri i = 2*v(phase)*97.6u*{scale}*i(vref_meter)*v(en)/{vdd}
brefs 0 ref_s i = (1-2*v(phase))*97.6u*{scale}*i(vref_meter)*v(en)/{vdd}
xr_tri tri ref_s 0 sky130_fd_pr__res_generic_nd w=1 l=21.19
xr_phi ref_s ref_c 0 sky130_fd_pr__res_generic_nd w=1 l=0.517
xr_bot ref_c 0 0 sky130_fd_pr__res_generic_nd w=1 l=21.71

* SHAPERS WITH THE FOLLOWER LOOPS OPEN
* The cosine cell is rebuilt from its own follower subcircuit, with an inductor closing each
* loop at DC and a capacitor injecting the test signal at the shunt gate.
x1 vdd 0 en ib_core tri ref_s s_p s_n i_cos0 i_cos1 i_cos2 i_cos3 rebquad_sine
xsink_diode i_cos1 i_cos1 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=25.2 ps=25.2 nf=1
xcp_casc c_p ref_c i_cos0 i_cos0 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41.2 ps=41.2 nf=1
xfollower_a vdd 0 i_cos2 drain_a gate_a tri ref_c c_n i_cos1 rebquad_cosine_follower
xfollower_b vdd 0 i_cos3 drain_b gate_b ref_c tri c_n i_cos1 rebquad_cosine_follower
* powered-down cell instance, so that the follower subcircuit is read in
xcosine_idle vdd 0 0 0 0 0 0 0 0 0 0 rebquad_cosine
lbreak_a drain_a gate_a 1e9
cinject_a gate_a inject_a 1
vinject_a inject_a 0 dc 0 ac 1
lbreak_b drain_b gate_b 1e9
cinject_b gate_b inject_b 1
vinject_b inject_b 0 dc 0 ac 1
* shunt gate load lost at the break
xload_a drain_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xload_b drain_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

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
save drain_a gate_a drain_b gate_b

* LOOP GAIN AT CODE 127 AND CODE 0
foreach code 127 0
  alter vphase dc = ( $code + 0.5 ) / 256
  ac dec 40 1k 10g
  let loop_a = -v(drain_a)/v(gate_a)
  let loop_b = -v(drain_b)/v(gate_b)
  let gain_a_db = db(loop_a)
  let gain_b_db = db(loop_b)
  let phase_a = 180/pi*cph(loop_a)
  let phase_b = 180/pi*cph(loop_b)
  meas ac dc_gain_a_db find gain_a_db at=1k
  meas ac dc_gain_b_db find gain_b_db at=1k
  meas ac ugf_a when gain_a_db=0
  meas ac ugf_b when gain_b_db=0
  meas ac phase_ugf_a find phase_a at=ugf_a
  meas ac phase_ugf_b find phase_b at=ugf_b
  wrdata loop_code$code gain_a_db phase_a gain_b_db phase_b
  let pm_a = 180 + phase_ugf_a
  let pm_b = 180 + phase_ugf_b
  let ugf_a_mhz = ugf_a/1e6
  let ugf_b_mhz = ugf_b/1e6
  echo "loop_gain_a_db_code$code = $&dc_gain_a_db"
  echo "loop_gain_b_db_code$code = $&dc_gain_b_db"
  echo "ugf_a_mhz_code$code = $&ugf_a_mhz"
  echo "ugf_b_mhz_code$code = $&ugf_b_mhz"
  echo "phase_margin_a_deg_code$code = $&pm_a"
  echo "phase_margin_b_deg_code$code = $&pm_b"
end
.endc
.end
