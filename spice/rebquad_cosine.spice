.subckt rebquad_cosine avdd avss en i_cos1 i_cos2 i_cos3 tri ref_c c_p c_n

* ENABLE
* minimum inverter, it drives only clamp gates
xinvp en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xinvn en_b en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 nf=1

* REPLICA SINK DIODE
* same device as the two follower sinks
xsink_diode i_cos1 i_cos1 avss avss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1

* FOLLOWERS
* A holds i_cos2 at V(tri) + |Vth| + V_r and squares with its gate on ref_c. B holds i_cos3
* at V(ref_c) + |Vth| + V_r and squares with its gate on tri. Each square device has a copy
* on the same source and gate, whose drain feeds the complement mirror.
xfollower_a avdd avss i_cos2 drain_a drain_a tri ref_c c_n copy i_cos1 rebquad_cosine_follower
xfollower_b avdd avss i_cos3 drain_b drain_b ref_c tri c_n copy i_cos1 rebquad_cosine_follower

* COMPLEMENT MIRROR
* c_p receives the bank constant less a copy of both square currents, so c_p + c_n stays
* constant while c_p - c_n carries twice the square term.
* 20/2 settles the copy within a few ns; a 40/4 pair left 1.4% of the step at 31 ns
xcopy_diode copy copy avss avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 nf=2
xcopy_out c_p copy avss avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 nf=2

* POWER-DOWN CLAMPS
* minimum devices, they carry no current once the lines are at their rails
xclamp_sink i_cos1 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_da drain_a en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_db drain_b en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sa i_cos2 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sb i_cos3 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_copy copy en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1

.ends rebquad_cosine

* FLIPPED-VOLTAGE FOLLOWER
* The shunt gate has its own port only so that the stability bench can open the loop there.
.subckt rebquad_cosine_follower avdd avss source drain shunt_gate gate_replica gate_square out copy sink_gate

* W/L 1.29 sets k for delta = 1.06 against the reference's square law, centred between
* slow_cold and fast_hot, where the curvature moves by -5% and +4%
xreplica drain gate_replica source source sky130_fd_pr__pfet_01v8_lvt w=5.14 l=4 ad=1.49 as=1.49 pd=10.86 ps=10.86 nf=1
* square device and its copy, matched to xreplica in one n-well
xsquare out gate_square source source sky130_fd_pr__pfet_01v8_lvt w=5.14 l=4 ad=1.49 as=1.49 pd=10.86 ps=10.86 nf=1
xcopy copy gate_square source source sky130_fd_pr__pfet_01v8_lvt w=5.14 l=4 ad=1.49 as=1.49 pd=10.86 ps=10.86 nf=1
* lvt and wide for a low Vgs, which keeps xreplica saturated at fast_hot
xshunt source shunt_gate avss avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
* matched to the replica sink diode
xsink drain sink_gate avss avss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
* Miller capacitor from the drain to the follower source, about 85 fF. A capacitor to avss
* slow enough for 45 degrees left a step residue of 3% at 31 ns, because the source pole of
* these long squarer devices sits near 30 MHz; across the shunt it splits the poles instead.
xcomp drain source sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

.ends rebquad_cosine_follower
