.subckt rebquad_sine avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6

* BANK DIODE LOOP
* The cascoded diode of the bias bank closes here, at the diode's gate, so that the
* stability bench can open it.
xcore avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 bank_g bank_g
+ rebquad_sine_core

.ends rebquad_sine

.subckt rebquad_sine_core avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6
+ bank_g diode_gate

* ENABLE
* minimum inverter, it drives only clamp gates
xinvp en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xinvn en_b en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 nf=1

* BANK SUPPLY
* The bank is powered through its own header because several hundred um of lvt width leak about
* 200 nA at fast_hot even with every gate clamped to avdd. Every bank source shares this
* rail, so its drop of about 12 mV leaves the ratios alone. L = 0.5 um keeps its own leakage low.
xheader bank_rail en_b avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=85.16 ps=85.16 nf=8

* BIAS BANK DIODE
* The cascode gate sits 10 uA * 14.3 kohm below the mirror gate, which leaves every unit just
* saturated and keeps the feed cascodes saturated under follower A's source at slow_cold.
* The resistor is the reference's n+ type, so the drop tracks the overdrive.
* 16 units of 3/4, 0.63 uA each
xdiode bank_d diode_gate bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=59.22 ps=59.22 nf=16
* cascode unit 4/1 for a low Vsg
xdiode_casc bank_g ib_core bank_d avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=77.22 ps=77.22 nf=16
* 14.3 kohm, 0.14 V at 10 uA
xrcasc bank_g ib_core avss sky130_fd_pr__res_generic_nd w=1 l=120

* BIAS BANK OUTPUTS
* Every branch is a whole number of units under as many cascode units.
* 50 units, tail
xtail tail_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=150 l=4 ad=43.50 as=43.50 pd=179.58 ps=179.58 nf=50
xtail_casc common ib_core tail_d avdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58.00 as=58.00 pd=229.58 ps=229.58 nf=50
* 7 units into each sine output, so that both shapers carry the same sum
xsp sp_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=25.64 ps=25.64 nf=7
xsp_casc s_p ib_core sp_d avdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=32.64 ps=32.64 nf=7
xsn sn_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=25.64 ps=25.64 nf=7
xsn_casc s_n ib_core sn_d avdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=32.64 ps=32.64 nf=7
* 55 units into c_p and 7 into the cosine cell's c_n level shift. Their difference is gamma I0.
* The complement mirrors run about 1.5 uA short at the output levels, so the constants sum to
* two units less than the sine side.
xcp cp_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=165 l=4 ad=47.85 as=47.85 pd=197.48 ps=197.48 nf=55
xcp_casc c_p ib_core cp_d avdd sky130_fd_pr__pfet_01v8_lvt w=220 l=1 ad=63.80 as=63.80 pd=252.48 ps=252.48 nf=55
xcn cn_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=25.64 ps=25.64 nf=7
xcn_casc i_cos6 ib_core cn_d avdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=32.64 ps=32.64 nf=7
* 7 units, I_r, which keeps square B near 0.1 V of overdrive at code 127 at tt
xrep rep_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=25.64 ps=25.64 nf=7
xrep_casc i_cos1 ib_core rep_d avdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=32.64 ps=32.64 nf=7

* FOLLOWER FEEDS
* The shunts take whatever the replica, square and copy leave, so the feeds set only the loop
* speed. Each feed covers its follower's largest draw at tt and leaves the shunt about 7 uA
* (main) or 3 uA (dense).
xfeed_a fa_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=171 l=4 ad=49.59 as=49.59 pd=204.64 ps=204.64 nf=57
xfeed_a_casc i_cos2 ib_core fa_d avdd sky130_fd_pr__pfet_01v8_lvt w=228 l=1 ad=66.12 as=66.12 pd=261.64 ps=261.64 nf=57
xfeed_b fb_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=84 l=4 ad=24.36 as=24.36 pd=100.82 ps=100.82 nf=28
xfeed_b_casc i_cos3 ib_core fb_d avdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 ad=32.48 as=32.48 pd=128.82 ps=128.82 nf=28
xfeed_a2 fa2_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=34.80 as=34.80 pd=143.78 ps=143.78 nf=40
xfeed_a2_casc i_cos4 ib_core fa2_d avdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.40 as=46.40 pd=183.78 ps=183.78 nf=40
xfeed_b2 fb2_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=86.50 ps=86.50 nf=24
xfeed_b2_casc i_cos5 ib_core fb2_d avdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=110.50 ps=110.50 nf=24

* SINE PAIR
* W/L 6.2 fits beta = 1.2204 against the tail, 368 um^2 for 0.8 mV offset sigma
xpair_p s_p ref_s common common sky130_fd_pr__pfet_01v8_lvt w=47.82 l=7.7 ad=13.87 as=13.87 pd=55.36 ps=55.36 nf=4
xpair_n s_n tri common common sky130_fd_pr__pfet_01v8_lvt w=47.82 l=7.7 ad=13.87 as=13.87 pd=55.36 ps=55.36 nf=4

* POWER-DOWN CLAMPS
* minimum devices, they carry no current once the lines are at their rails
xclamp_g bank_g en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_c ib_core en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_r bank_rail en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xclamp_s common en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1

.ends rebquad_sine_core
