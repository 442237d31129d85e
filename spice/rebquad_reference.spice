.subckt rebquad_reference avdd avss en ib_dac ib_core

* ENABLE INVERTER
* minimum inverter, it drives only clamp and timer gates
xenp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xenn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* SQUARE-LAW PAIR
* 13.4/6 lvt unit, 80 um^2 for 1.2 mV offset sigma with pg near 2 pF for a quick wake
xm1 pg pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=13.4 l=6 ad=3.89 as=3.89 pd=27.96 ps=27.96
* K = 4 units, with the well tied to the source to keep body effect out of the square law
xm2a ng pg sr sr sky130_fd_pr__pfet_01v8_lvt w=13.4 l=6 ad=3.89 as=3.89 pd=27.96 ps=27.96
xm2b ng pg sr sr sky130_fd_pr__pfet_01v8_lvt w=13.4 l=6 ad=3.89 as=3.89 pd=27.96 ps=27.96
xm2c ng pg sr sr sky130_fd_pr__pfet_01v8_lvt w=13.4 l=6 ad=3.89 as=3.89 pd=27.96 ps=27.96
xm2d ng pg sr sr sky130_fd_pr__pfet_01v8_lvt w=13.4 l=6 ad=3.89 as=3.89 pd=27.96 ps=27.96

* DEGENERATION RESISTOR
* nine string units of 2.383 kohm in series, so R tracks R_tri exactly
xr1 avdd r1 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr2 r1 r2 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr3 r2 r3 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr4 r3 r4 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr5 r4 r5 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr6 r5 r6 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr7 r6 r7 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr8 r7 r8 avss sky130_fd_pr__res_generic_nd w=2 l=40.05
xr9 r8 sr avss sky130_fd_pr__res_generic_nd w=2 l=40.05

* NMOS MIRROR AND OUTPUT SINKS
* 8/8 for 0.5% current match at 0.3 V overdrive
xm3 pg ng avss avss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm4 ng ng avss avss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm5 ib_dac ng avss avss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm6 ib_core ng avss avss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
cw_ng ng avss 30f $ wire estimate
cw_pg pg avss 30f $ wire estimate

* POWER-DOWN CLAMPS
* minimum devices, they carry no current once the lines are at their rails
xcpg pg en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xcng ng enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* WAKE TIMER
* The timer capacitor charges from a copy of the loop current, so the start-up leg stays on
* until the loop really runs, and the leg and the boost draw nothing once it is full.
* 2/8 lvt copies about 1.2 uA from the loop
xmt tm pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 10x10 um MIM, about 0.2 pF, a few hundred ns to the gate threshold
xct tm avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* minimum device, it only empties the timer while en is low
xctc tm enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* BOOST GATE, NOR OF TIMER AND ENB
* minimum logic, it switches once a wake-up
xbp1 bn tm avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xbp2 boost enb bn avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xbn1 boost tm avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xbn2 boost enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* START-UP LEG
* The leg injects into ng only until a small copy of the loop current has charged ts, so
* it stops as soon as the loop conducts and never drags the loop far above its point.
xmts ts pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=3.16 ps=3.16
* minimum logic, it switches once a wake-up
xtsc ts enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsdp sx ts avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsdn sx ts avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsp1 stb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsp2 stb sx avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsn1 stb en sn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsn2 sn sx avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
* 0.5/1 injects about 8 uA, enough to lift ng within 100 ns
xst ng stb avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* WAKE BOOST
* The boost sinks take their gate from ng through a transmission gate and are grounded
* when the boost ends, so turning them off leaves ng almost undisturbed.
xgn nb boost ng avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xgp nb boostb ng avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xgc nb boostb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xbip boostb boost avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xbin boostb boost avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
* 18/2 gives roughly nine times the 8/8 sink, and its short L keeps nb light
xbd ib_dac nb avss avss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
xbc ib_core nb avss avss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=37.16 ps=37.16

.ends rebquad_reference
