.subckt rebquad_sine avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3

* BANK DIODE LOOP
* The cascoded diode of the bias bank closes here, at the diode's gate, so that the
* stability bench can open it.
xcore avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 bank_g bank_g rebquad_sine_core

.ends rebquad_sine

.subckt rebquad_sine_core avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 bank_g diode_gate

* ENABLE
* minimum inverter, it drives only clamp gates
xinvp en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 nf=1
xinvn en_b en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 nf=1

* BANK SUPPLY
* The bank is powered through its own header because several hundred um of lvt width leak about
* 200 nA at fast_hot even with every gate clamped to avdd. Every bank source shares this
* rail, so its drop of about 10 mV leaves the ratios alone. L = 0.5 um keeps its own leakage low.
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
xtail tail_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=150 l=4 ad=43.5 as=43.5 pd=179.58 ps=179.58 nf=50
xtail_casc common ib_core tail_d avdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=229.58 ps=229.58 nf=50
* 9 units into each sine output, so that both shapers carry the same sum
xsp sp_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=27 l=4 ad=7.83 as=7.83 pd=32.80 ps=32.80 nf=9
xsp_casc s_p ib_core sp_d avdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=41.80 ps=41.80 nf=9
xsn sn_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=27 l=4 ad=7.83 as=7.83 pd=32.80 ps=32.80 nf=9
xsn_casc s_n ib_core sn_d avdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=41.80 ps=41.80 nf=9
* 68 units into c_p, gamma I0 + 4 I_r, less the square copies that the cosine cell takes
xcp cp_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=204 l=4 ad=59.16 as=59.16 pd=244.02 ps=244.02 nf=68
xcp_casc c_p ib_core cp_d avdd sky130_fd_pr__pfet_01v8_lvt w=272 l=1 ad=78.88 as=78.88 pd=312.02 ps=312.02 nf=68
* 5 units, I_r
xrep rep_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=18.48 ps=18.48 nf=5
xrep_casc i_cos1 ib_core rep_d avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.80 as=5.80 pd=23.48 ps=23.48 nf=5

* FOLLOWER FEEDS
* The shunts take whatever the replica and the square devices leave, so the feeds set only
* the loop speed; 70 and 40 units keep every shunt near 10 uA or more.
xfeed_a fa_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=210 l=4 ad=60.90 as=60.90 pd=251.18 ps=251.18 nf=70
xfeed_a_casc i_cos2 ib_core fa_d avdd sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.20 as=81.20 pd=321.18 ps=321.18 nf=70
xfeed_b fb_d bank_g bank_rail avdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=34.80 as=34.80 pd=143.78 ps=143.78 nf=40
xfeed_b_casc i_cos3 ib_core fb_d avdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.40 as=46.40 pd=183.78 ps=183.78 nf=40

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
