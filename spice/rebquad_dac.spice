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
* 2/4 lvt unit, 8 um^2 for about 2.8% current sigma per half-LSB. L = 4 rather than 8 halves
* the gate on pb and raises the input diode's gm, which wakes the line about three times faster.
xmi xi pb vs vs sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.50 as=14.50 pd=129.00 ps=129.00 nf=25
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
xcpb pb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xcib ib_dac en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* HALF-LSB CELLS
xh0 vs pb ib_dac tri rebquad_dac_unit
xh1 vs pb ib_dac ref_s rebquad_dac_unit

* BIT 6
* 128 half-LSB units of 2/4 under 2/2 cascodes, drawn as fingers of one device pair
xs6 s6 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=256 l=4 ad=74.24 as=74.24 pd=660.48 ps=660.48 nf=128
xc6 c6 ib_dac s6 vs sky130_fd_pr__pfet_01v8_lvt w=256 l=2 ad=74.24 as=74.24 pd=660.48 ps=660.48 nf=128
* 0.21 um of switch per half-unit puts every common node at one level
xst6 tri gp6 c6 avdd sky130_fd_pr__pfet_01v8_lvt w=26.88 l=0.35 ad=3.898 as=3.898 pd=39.4 ps=39.4 nf=8
xsr6 ref_s gn6 c6 avdd sky130_fd_pr__pfet_01v8_lvt w=26.88 l=0.35 ad=3.898 as=3.898 pd=39.4 ps=39.4 nf=8
* input stage, then an inverter and a pass gate of equal delay, L = 0.5 for low leakage
xdi6p dn6 d6 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdi6n dn6 d6 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdx6p x6 dn6 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdx6n x6 dn6 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdt6p xb6 avss dn6 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdt6n xb6 avdd dn6 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-up slows the rise, so both switches overlap on at a change
xdp6p gp6 x6 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdp6n gp6 x6 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn6p gn6 xb6 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdn6n gn6 xb6 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84

* BIT 5
* 64 half-LSB units of 2/4 under 2/2 cascodes, drawn as fingers of one device pair
xs5 s5 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=330.24 ps=330.24 nf=64
xc5 c5 ib_dac s5 vs sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=330.24 ps=330.24 nf=64
* 0.21 um of switch per half-unit puts every common node at one level
xst5 tri gp5 c5 avdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=1.949 as=1.949 pd=23.64 ps=23.64 nf=4
xsr5 ref_s gn5 c5 avdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=1.949 as=1.949 pd=23.64 ps=23.64 nf=4
* input stage, then an inverter and a pass gate of equal delay, L = 0.5 for low leakage
xdi5p dn5 d5 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdi5n dn5 d5 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdx5p x5 dn5 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdx5n x5 dn5 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdt5p xb5 avss dn5 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdt5n xb5 avdd dn5 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-up slows the rise, so both switches overlap on at a change
xdp5p gp5 x5 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdp5n gp5 x5 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn5p gn5 xb5 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdn5n gn5 xb5 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84

* BIT 4
* 32 half-LSB units of 2/4 under 2/2 cascodes, drawn as fingers of one device pair
xs4 s4 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=165.12 ps=165.12 nf=32
xc4 c4 ib_dac s4 vs sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=165.12 ps=165.12 nf=32
* 0.21 um of switch per half-unit puts every common node at one level
xst4 tri gp4 c4 avdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=0.974 as=0.974 pd=15.76 ps=15.76 nf=2
xsr4 ref_s gn4 c4 avdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=0.974 as=0.974 pd=15.76 ps=15.76 nf=2
* input stage, then an inverter and a pass gate of equal delay, L = 0.5 for low leakage
xdi4p dn4 d4 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdi4n dn4 d4 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdx4p x4 dn4 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdx4n x4 dn4 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdt4p xb4 avss dn4 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdt4n xb4 avdd dn4 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-up slows the rise, so both switches overlap on at a change
xdp4p gp4 x4 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdp4n gp4 x4 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn4p gn4 xb4 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdn4n gn4 xb4 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84

* BIT 3
* 16 half-LSB units of 2/4 under 2/2 cascodes, drawn as fingers of one device pair
xs3 s3 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=82.56 ps=82.56 nf=16
xc3 c3 ib_dac s3 vs sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=82.56 ps=82.56 nf=16
* 0.21 um of switch per half-unit puts every common node at one level
xst3 tri gp3 c3 avdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.88 ps=7.88 nf=1
xsr3 ref_s gn3 c3 avdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.88 ps=7.88 nf=1
* input stage, then an inverter and a pass gate of equal delay, L = 0.5 for low leakage
xdi3p dn3 d3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdi3n dn3 d3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdx3p x3 dn3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdx3n x3 dn3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdt3p xb3 avss dn3 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdt3n xb3 avdd dn3 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-up slows the rise, so both switches overlap on at a change
xdp3p gp3 x3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdp3n gp3 x3 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn3p gn3 xb3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdn3n gn3 xb3 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84

* BIT 2
* 8 half-LSB units of 2/4 under 2/2 cascodes, drawn as fingers of one device pair
xs2 s2 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=41.28 ps=41.28 nf=8
xc2 c2 ib_dac s2 vs sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=41.28 ps=41.28 nf=8
* 0.21 um of switch per half-unit puts every common node at one level
xst2 tri gp2 c2 avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=4.52 ps=4.52 nf=1
xsr2 ref_s gn2 c2 avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=4.52 ps=4.52 nf=1
* input stage, then an inverter and a pass gate of equal delay, L = 0.5 for low leakage
xdi2p dn2 d2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdi2n dn2 d2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdx2p x2 dn2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdx2n x2 dn2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdt2p xb2 avss dn2 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdt2n xb2 avdd dn2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-up slows the rise, so both switches overlap on at a change
xdp2p gp2 x2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdp2n gp2 x2 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn2p gn2 xb2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdn2n gn2 xb2 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84

* BIT 1
* 4 half-LSB units of 2/4 under 2/2 cascodes, drawn as fingers of one device pair
xs1 s1 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=20.64 ps=20.64 nf=4
xc1 c1 ib_dac s1 vs sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=20.64 ps=20.64 nf=4
* 0.21 um of switch per half-unit puts every common node at one level
xst1 tri gp1 c1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.84 ps=2.84 nf=1
xsr1 ref_s gn1 c1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.84 ps=2.84 nf=1
* input stage, then an inverter and a pass gate of equal delay, L = 0.5 for low leakage
xdi1p dn1 d1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdi1n dn1 d1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdx1p x1 dn1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdx1n x1 dn1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdt1p xb1 avss dn1 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdt1n xb1 avdd dn1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-up slows the rise, so both switches overlap on at a change
xdp1p gp1 x1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdp1n gp1 x1 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn1p gn1 xb1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdn1n gn1 xb1 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84

* BIT 0
* 2 half-LSB units of 2/4 under 2/2 cascodes, drawn as fingers of one device pair
xs0 s0 pb vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 nf=2
xc0 c0 ib_dac s0 vs sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 nf=2
* 0.21 um of switch per half-unit puts every common node at one level
xst0 tri gp0 c0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.0 ps=2.0 nf=1
xsr0 ref_s gn0 c0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.0 ps=2.0 nf=1
* input stage, then an inverter and a pass gate of equal delay, L = 0.5 for low leakage
xdi0p dn0 d0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdi0n dn0 d0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdx0p x0 dn0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdx0n x0 dn0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
xdt0p xb0 avss dn0 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdt0n xb0 avdd dn0 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2
* weak 0.42/1 pull-up slows the rise, so both switches overlap on at a change
xdp0p gp0 x0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdp0n gp0 x0 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn0p gn0 xb0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=2 ps=2
xdn0n gn0 xb0 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.84 ps=2.84

* STRING
* one 2.383 kohm unit, 256 I_LSB R_tri = 0.488 V
xrt tri ref_s avss sky130_fd_pr__res_generic_nd w=2 l=40.05
* 2 phi R_tri = 58.1 ohm
xrp ref_s ref_c avss sky130_fd_pr__res_generic_nd w=2 l=0.977
* one unit puts ref_c at 0.244 V
xrb ref_c avss avss sky130_fd_pr__res_generic_nd w=2 l=40.05
* 40x40 um MIM, about 3.3 pF, holds ref_s and ref_c against the shapers' kick
xcc ref_c avss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cw_tri tri avss 30f $ wire estimate
cw_ref_s ref_s avss 30f $ wire estimate

.ends rebquad_dac

.subckt rebquad_dac_unit vs pb vc out
* 2/4 lvt, the half-LSB source matched to the input units
xm out_s pb vs vs sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 2/2 lvt cascode
xc out vc out_s vs sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends rebquad_dac_unit
