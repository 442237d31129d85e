.subckt rebquad_cosine avdd avss en i_cos0 i_cos1 i_cos2 i_cos3 tri ref_c c_p c_n

* ENABLE
* minimum inverter, it drives only clamp gates
xinvp en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xinvn en_b en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 nf=1

* CONSTANT BRANCH
* W/L 20 keeps the source of this second cascode low above ref_c
xcp_casc c_p ref_c i_cos0 i_cos0 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41.2 ps=41.2 nf=1

* REPLICA SINK DIODE
* Same device as the two follower sinks, 72 um^2 for about 0.6% sink mismatch sigma
xsink_diode i_cos1 i_cos1 avss avss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=25.2 ps=25.2 nf=1
cw_i_cos1 i_cos1 avss 30f

* FOLLOWERS
* A holds i_cos2 at V(tri) + |Vth| + V_r and squares with its gate on ref_c. B holds i_cos3
* at V(ref_c) + |Vth| + V_r and squares with its gate on tri.
xfollower_a avdd avss i_cos2 drain_a drain_a tri ref_c c_n i_cos1 rebquad_cosine_follower
xfollower_b avdd avss i_cos3 drain_b drain_b ref_c tri c_n i_cos1 rebquad_cosine_follower
cw_c_n c_n avss 30f

* POWER-DOWN CLAMPS
* minimum devices, they carry no current once the lines are at their rails
xclamp_sink i_cos1 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_da drain_a en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_db drain_b en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sa i_cos2 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sb i_cos3 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1

.ends rebquad_cosine

* FLIPPED-VOLTAGE FOLLOWER
* The shunt gate has its own port only so that the loop bench can open it.
.subckt rebquad_cosine_follower avdd avss source drain shunt_gate gate_replica gate_square out sink_gate

* W/L 2.1 sets k for delta = 1.06 at tt, and V_r = 0.40 V at I_r = 7.5 uA
xreplica drain gate_replica source source sky130_fd_pr__pfet_01v8_lvt w=8.44 l=4 ad=2.45 as=2.45 pd=18.1 ps=18.1 nf=1
* matched to xreplica in one n-well
xsquare out gate_square source source sky130_fd_pr__pfet_01v8_lvt w=8.44 l=4 ad=2.45 as=2.45 pd=18.1 ps=18.1 nf=1
* lvt and wide for a low Vgs, which keeps xreplica saturated at fast_hot
xshunt source shunt_gate avss avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
* matched to the replica sink diode, 72 um^2 for about 0.6% sink mismatch sigma
xsink drain sink_gate avss avss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=25.2 ps=25.2 nf=1
* 1.2 pF sets the dominant loop pole on the high-impedance drain
xcomp drain avss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* n-well to substrate, estimate
cnw_source source avss 20f

.ends rebquad_cosine_follower
