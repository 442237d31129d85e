.subckt rebquad_sine avdd avss en ib_core tri ref_s s_p s_n i_cos0 i_cos1 i_cos2 i_cos3

* ENABLE
* minimum inverter, it drives only clamp gates
xinvp en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xinvn en_b en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 nf=1

* BANK SUPPLY
* The bank is powered through its own header because several hundred um of lvt width leak about
* 200 nA at fast_hot even with every gate clamped to avdd. Every bank source shares this
* rail, so its drop of about 10 mV leaves the ratios alone. L = 0.5 um keeps its own leakage low.
xheader bank_rail en_b avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=85.16 ps=85.16 nf=8
cw_bank_rail bank_rail avss 50f

* BIAS BANK DIODE
* The cascode gate sits 10 uA * 25 kohm below the mirror gate, so every mirror device gets
* a Vsd near one overdrive. The resistor is the reference's n+ type, so the drop tracks the overdrive.
* 16 units of 3/4, 0.626 uA each
xdiode bank_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=59.22 ps=59.22 nf=16
* cascode unit 4/1 for a low Vsg
xdiode_casc bank_g ib_core bank_d avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=77.22 ps=77.22 nf=16
* 25 kohm, 0.25 V at 10 uA
xrcasc bank_g ib_core avss sky130_fd_pr__res_generic_nd w=1 l=210
cw_bank_g bank_g avss 50f
cw_ib_core ib_core avss 50f

* BIAS BANK OUTPUTS
* Every precision branch is a whole number of units under as many cascode units. The tail
* carries 49 units against 48 for gamma*I0 because the lvt pair gives about 2% less sine
* amplitude than the square law predicts for its tail.
* 49 units, tail
xtail tail_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=147 l=4 ad=42.63 as=42.63 pd=164.5 ps=164.5 nf=49
* cascode units 4/1, one above each source unit
xtail_casc common ib_core tail_d avdd sky130_fd_pr__pfet_01v8_lvt w=196 l=1 ad=56.84 as=56.84 pd=214.5 ps=214.5 nf=49
* 48 + 24 units, gamma*I0 + 2*I_r
xcp cp_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=216 l=4 ad=62.64 as=62.64 pd=243.5 ps=243.5 nf=72
xcp_casc i_cos0 ib_core cp_d avdd sky130_fd_pr__pfet_01v8_lvt w=288 l=1 ad=83.52 as=83.52 pd=317.5 ps=317.5 nf=72
* 12 units, I_r
xrep rep_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=46.06 ps=46.06 nf=12
xrep_casc i_cos1 ib_core rep_d avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=60.06 ps=60.06 nf=12

* FOLLOWER FEEDS
* Not cascoded, to leave headroom above the follower sources at slow_cold. Their value only
* sets the shunt currents, so short devices do.
* about 80 units, replica plus the largest squarer current plus margin
xfeed_a i_cos2 bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=78.48 ps=78.48 nf=10
* about 45 units
xfeed_b i_cos3 bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=33.75 l=1 ad=9.79 as=9.79 pd=48.36 ps=48.36 nf=6

* SINE PAIR
* W/L 6.2 fits beta = 1.2204 against the 30.6 uA tail
xpair_p s_p ref_s common common sky130_fd_pr__pfet_01v8_lvt w=37.05 l=6 ad=10.74 as=10.74 pd=43.4 ps=43.4 nf=4
* 222 um^2 for 0.73 mV offset sigma, kept this small for the source settling
xpair_n s_n tri common common sky130_fd_pr__pfet_01v8_lvt w=37.05 l=6 ad=10.74 as=10.74 pd=43.4 ps=43.4 nf=4
* n-well to substrate, estimate
cnw_common common avss 80f
cw_common common avss 20f

* POWER-DOWN CLAMPS
* minimum devices, they carry no current once the lines are at their rails
xclamp_g bank_g en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_c ib_core en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_r bank_rail en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_s common en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1

.ends rebquad_sine
