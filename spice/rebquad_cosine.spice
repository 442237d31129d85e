.subckt rebquad_cosine avdd avss en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n

* FOLLOWER LOOPS
* Each follower loop closes here, at its shunt gate, so that the stability bench can open it.
xcore avdd avss en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n
+ drain_a drain_a drain_b drain_b drain_a2 drain_a2 drain_b2 drain_b2 rebquad_cosine_core

.ends rebquad_cosine

.subckt rebquad_cosine_core avdd avss en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n
+ drain_a shunt_a drain_b shunt_b drain_a2 shunt_a2 drain_b2 shunt_b2

* ENABLE
* minimum inverter, it drives only clamp gates
xinvp en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xinvn en_b en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 nf=1

* REPLICA SINK DIODE
* same device as the follower sinks. The five 16/4 gates charge from I_r alone at wake-up,
* and 24/6 sinks held the followers' kick on ref_c past 2 us at slow_cold.
xsink_diode i_cos1 i_cos1 avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* FOLLOWERS
* A holds i_cos2 at V(tri) + |Vth| + V_r and squares with its gate on ref_c. B holds i_cos3
* at V(ref_c) + |Vth| + V_r and squares with its gate on tri. Each square device has a copy
* on the same source and gate, whose drain feeds the complement mirror.
xfollower_a avdd avss i_cos2 drain_a shunt_a tri ref_c i_cos6 copy i_cos1 rebquad_cosine_follower
xfollower_b avdd avss i_cos3 drain_b shunt_b ref_c tri i_cos6 copy i_cos1 rebquad_cosine_follower

* DENSE FOLLOWERS
* A2 and B2 repeat A and B at a quarter of the width and about the same I_r, so they run at
* twice the overdrive. Their squares enter with the opposite sign, into c_p with the copies
* taken out of the c_n side, which leaves 3/4 of the square term and weighs the law's curvature near
* 2/3 of V_r, where the sine pair's slope tracks it over the corners.
xfollower_a2 avdd avss i_cos4 drain_a2 shunt_a2 tri ref_c c_p copy2 i_cos1 rebquad_cosine_follower_dense
xfollower_b2 avdd avss i_cos5 drain_b2 shunt_b2 ref_c tri c_p copy2 i_cos1 rebquad_cosine_follower_dense

* COMPLEMENT MIRRORS
* The copies are half the width of their squares and the mirrors give two, which halves the
* copy current the feeds must carry. c_p receives the bank constant less twice the main copies
* plus the dense squares, and c_n the main squares and the bank's c_n constant less twice the
* dense copies. The sum stays constant, the V_r^2 terms cancel, and c_p - c_n carries 3/2 of
* the main square term.
* 10/2 into 20/2 in two fingers settles the copy within a few ns
xcopy_diode copy copy avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xcopy_out c_p copy avss avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 nf=2
xcopy2_diode copy2 copy2 avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xcopy2_out i_cos6 copy2 avss avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 nf=2

* c_n LEVEL SHIFT
* The main squares, the dense copy mirror and the bank's c_n constant meet at i_cos6, which
* drains into c_n through about 16 kohm. The constant then lifts the dense mirror's output
* about 0.1 V above c_n at code 0 with 7 units rather than 19, which saves four times the
* difference across both shapers' constants and the sine side's sum trims.
xlevel i_cos6 c_n avss sky130_fd_pr__res_high_po w=1 l=48

* POWER-DOWN CLAMPS
* minimum devices, they carry no current once the lines are at their rails
xclamp_sink i_cos1 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_da drain_a en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_db drain_b en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_da2 drain_a2 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_db2 drain_b2 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sa i_cos2 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sb i_cos3 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sa2 i_cos4 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_sb2 i_cos5 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_copy copy en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_copy2 copy2 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1

.ends rebquad_cosine_core

* FLIPPED-VOLTAGE FOLLOWER
* The shunt gate has its own port only so that the stability bench can open the loop there.
.subckt rebquad_cosine_follower avdd avss source drain shunt_gate gate_replica gate_square out copy sink_gate

* W/L 1.84 sets 3/2 k against the reference's square law for delta = 1.06, centred between
* slow_cold and fast_hot
xreplica drain gate_replica source source sky130_fd_pr__pfet_01v8_lvt w=7.34 l=4 ad=2.13 as=2.13 pd=15.26 ps=15.26 nf=1
* square device and its half-width copy, matched to xreplica in one n-well
xsquare out gate_square source source sky130_fd_pr__pfet_01v8_lvt w=7.34 l=4 ad=2.13 as=2.13 pd=15.26 ps=15.26 nf=1
xcopy copy gate_square source source sky130_fd_pr__pfet_01v8_lvt w=3.67 l=4 ad=1.06 as=1.06 pd=7.92 ps=7.92 nf=1
* lvt and wide for a low Vgs, which keeps xreplica saturated at fast_hot
xshunt source shunt_gate avss avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
* matched to the replica sink diode
xsink drain sink_gate avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* Miller capacitor from the drain to the follower source, about 130 fF. A capacitor to avss
* slow enough for 45 degrees left a step residue of 3% at 31 ns, because the source pole of
* these long squarer devices sits near 30 MHz; across the shunt it splits the poles instead.
xcomp drain source sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends rebquad_cosine_follower

* DENSE FOLLOWER
.subckt rebquad_cosine_follower_dense avdd avss source drain shunt_gate gate_replica gate_square out copy sink_gate

* a quarter of the main follower's W/L, so twice its overdrive at the same I_r, and a
* half-width copy
xreplica drain gate_replica source source sky130_fd_pr__pfet_01v8_lvt w=1.835 l=4 ad=0.532 as=0.532 pd=4.25 ps=4.25 nf=1
xsquare out gate_square source source sky130_fd_pr__pfet_01v8_lvt w=1.835 l=4 ad=0.532 as=0.532 pd=4.25 ps=4.25 nf=1
xcopy copy gate_square source source sky130_fd_pr__pfet_01v8_lvt w=0.92 l=4 ad=0.267 as=0.267 pd=2.42 ps=2.42 nf=1
xshunt source shunt_gate avss avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.2 ps=21.2 nf=1
* 5% wider than the main sinks. The dense pair's I_r then exceeds the main pair's by 5%, whose
* four replica currents add about 3% to gamma I0 and centre alpha/gamma between the corners.
xsink drain sink_gate avss avss sky130_fd_pr__nfet_01v8 w=16.8 l=4 ad=4.87 as=4.87 pd=34.18 ps=34.18 nf=1
xcomp drain source sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

.ends rebquad_cosine_follower_dense
