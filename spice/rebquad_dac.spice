.subckt rebquad_dac avdd avss en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c

* SUPPLY HEADER
* The array hangs from vs so that a regular-Vt header can cut the lvt units' leakage
* while en is low. Its drop is common to the input units and the array.
xenp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xenn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* 20/0.15 in four fingers, about 20 mV at 112 uA
xhd vs enb avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=17.2 ps=17.2 nf=4
cw_vs vs avss 50f $ wire estimate

* INPUT MIRROR
* Every unit sits under the same lvt cascode biased from ib_dac, so the input units and the
* array units see the same drain voltage and the 25:1 ratio holds at every corner.
* 1/8 lvt unit at about 0.36 V overdrive, about 2% current sigma. At a fixed unit current the
* sigma falls as 1/L, and the narrow unit keeps 8 um^2 of gate on pb for each unit.
xmi xi pb vs vs sky130_fd_pr__pfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=64.5 ps=64.5 nf=25
* 25 cascode units in one device, 2/2 each
xci pb ib_dac xi vs sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=7.25 as=7.25 pd=54 ps=54 nf=25
* nine string units, as in the reference's R, so the drop tracks the units' overdrive
xrc1 pb rc1 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc2 rc1 rc2 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc3 rc2 rc3 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc4 rc3 rc4 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc5 rc4 rc5 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc6 rc5 rc6 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc7 rc6 rc7 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc8 rc7 rc8 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrc9 rc8 ib_dac avss sky130_fd_pr__res_generic_nd w=2 l=40.05
cw_pb pb avss 50f $ wire estimate
cw_ib_dac ib_dac avss 50f $ wire estimate

* POWER-DOWN CLAMPS
* pb and ib_dac are held at vs, not at avdd. The header lifts vs by up to 0.9 V when en
* rises, and a line held at avdd would then be kicked above the rail through the array's gate.
xcpb pb en vs vs sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xcib ib_dac en vs vs sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* HALF-LSB CELLS
xh0 vs pb ib_dac tri rebquad_dac_unit
xh1 vs pb ib_dac ref_s rebquad_dac_unit

* BIT 6
* half-LSB units as the fingers of one source device and one 2/2 cascode device
xs6 s6 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=128 l=8 ad=37.12 as=37.12 pd=330.24 ps=330.24 nf=128
xc6 c6 ib_dac s6 vs sky130_fd_pr__pfet_01v8_lvt w=256 l=2 ad=74.24 as=74.24 pd=660.48 ps=660.48 nf=128
* 0.21 um of switch per half-unit puts every common node at one level
xst6 tri gp6 c6 avdd sky130_fd_pr__pfet_01v8_lvt w=26.88 l=0.35 ad=3.898 as=3.898 pd=39.4 ps=39.4 nf=8
xsr6 ref_s gn6 c6 avdd sky130_fd_pr__pfet_01v8_lvt w=26.88 l=0.35 ad=3.898 as=3.898 pd=39.4 ps=39.4 nf=8
xd6 avdd avss d6 gp6 gn6 rebquad_dac_driver

* BIT 5
xs5 s5 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=165.12 ps=165.12 nf=64
xc5 c5 ib_dac s5 vs sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=330.24 ps=330.24 nf=64
xst5 tri gp5 c5 avdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=1.949 as=1.949 pd=23.64 ps=23.64 nf=4
xsr5 ref_s gn5 c5 avdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=1.949 as=1.949 pd=23.64 ps=23.64 nf=4
xd5 avdd avss d5 gp5 gn5 rebquad_dac_driver

* BIT 4
xs4 s4 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=82.56 ps=82.56 nf=32
xc4 c4 ib_dac s4 vs sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=165.12 ps=165.12 nf=32
xst4 tri gp4 c4 avdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=0.974 as=0.974 pd=15.76 ps=15.76 nf=2
xsr4 ref_s gn4 c4 avdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=0.974 as=0.974 pd=15.76 ps=15.76 nf=2
xd4 avdd avss d4 gp4 gn4 rebquad_dac_driver

* BIT 3
xs3 s3 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=41.28 ps=41.28 nf=16
xc3 c3 ib_dac s3 vs sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=82.56 ps=82.56 nf=16
xst3 tri gp3 c3 avdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.88 ps=7.88 nf=1
xsr3 ref_s gn3 c3 avdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.88 ps=7.88 nf=1
xd3 avdd avss d3 gp3 gn3 rebquad_dac_driver

* BIT 2
xs2 s2 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 nf=8
xc2 c2 ib_dac s2 vs sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=41.28 ps=41.28 nf=8
xst2 tri gp2 c2 avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=4.52 ps=4.52 nf=1
xsr2 ref_s gn2 c2 avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=4.52 ps=4.52 nf=1
xd2 avdd avss d2 gp2 gn2 rebquad_dac_driver

* BIT 1
xs1 s1 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=10.32 ps=10.32 nf=4
xc1 c1 ib_dac s1 vs sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=20.64 ps=20.64 nf=4
xst1 tri gp1 c1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.84 ps=2.84 nf=1
xsr1 ref_s gn1 c1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.84 ps=2.84 nf=1
xd1 avdd avss d1 gp1 gn1 rebquad_dac_driver

* BIT 0
xs0 s0 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16 nf=2
xc0 c0 ib_dac s0 vs sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 nf=2
xst0 tri gp0 c0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.0 ps=2.0 nf=1
xsr0 ref_s gn0 c0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.0 ps=2.0 nf=1
xd0 avdd avss d0 gp0 gn0 rebquad_dac_driver

* STRING
* R_tri is one 2.383 kohm unit, so 256 I_LSB R_tri = 0.488 V
xrt tri ref_s avss sky130_fd_pr__res_generic_nd w=2 l=40.05
* R_phi = R_tri / 16 from 16 whole units in parallel, so its contacts and ends scale like those
* of R_tri and R. The string's phi of 0.031 exceeds the fit's 0.0122 because the two-density
* squarer adds a linear term of its own, about -0.019 of phi at tt.
xrp1 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp2 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp3 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp4 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp5 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp6 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp7 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp8 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp9 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp10 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp11 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp12 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp13 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp14 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp15 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xrp16 ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=40.05
* one unit puts ref_c at 0.244 V
xrb ref_c avss avss sky130_fd_pr__res_generic_nd w=2 l=40.05
* 40x40 um MIM, about 3.3 pF, holds ref_s and ref_c against the shapers' kick
xcc ref_c avss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cw_tri tri avss 30f $ wire estimate
cw_ref_s ref_s avss 30f $ wire estimate

.ends rebquad_dac

.subckt rebquad_dac_unit vs pb vc out
* 1/8 lvt, the half-LSB source matched to the input units
xm out_s pb vs vs sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/2 lvt cascode
xc out vc out_s vs sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends rebquad_dac_unit

.subckt rebquad_dac_driver avdd avss d gp gn
* Input stage, then an inverter and a pass gate of equal delay. L = 0.5 for low leakage.
xip dn d avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xin dn d avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xxp x dn avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xxn x dn avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xtp xb avss dn avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xtn xb avdd dn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-ups slow the rise, so both switches overlap on at a change
xgpp gp x avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xgpn gp x avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xgnp gn xb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xgnn gn xb avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
.ends rebquad_dac_driver
