.subckt rebquad_reference avdd avss en ib_dac ib_core

* LOOP
* The square-law loop closes here, at the gate of the NMOS mirror, so that the stability
* bench can open it.
xloop avdd avss en ib_dac ib_core ng ng rebquad_reference_loop

.ends rebquad_reference

.subckt rebquad_reference_loop avdd avss en ib_dac ib_core ng mirror_gate

* ENABLE INVERTER
* minimum inverter, it drives only clamp and timer gates
xenp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xenn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* SQUARE-LAW PAIR
* 13.4/6 lvt unit at 0.43 V overdrive, 80 um^2, with pg near 2 pF for a quick wake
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
* 12/12 at about 0.27 V overdrive. The loop ratio xm3:xm4 enters the loop current almost one
* to one, and xm5 against xm6 enters V_X / V_BS. Larger devices slow the wake past 2 us.
xm3 pg mirror_gate avss avss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 ng ng avss avss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5 ib_dac ng avss avss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm6 ib_core ng avss avss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_ng ng avss 30f $ wire estimate
cw_pg pg avss 30f $ wire estimate

* POWER-DOWN CLAMPS
* minimum devices, they carry no current once the lines are at their rails
xcpg pg en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xcng ng enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* WAKE TIMER
* The timer capacitor charges from a copy of the loop current, so the boost lasts until the
* loop really runs and draws nothing once the capacitor is full.
* 2/8 lvt copies about 1.2 uA from the loop
xmt tm pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 7x7 um MIM, about 0.1 pF, a boost of about 0.3 us at tt
xct tm avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* minimum device, it only empties the timer while en is low
xctc tm enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* BOOST GATE, NOR OF TIMER AND ENB
* minimum logic, it switches once a wake-up
xbp1 bn tm avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xbp2 boost enb bn avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xbn1 boost tm avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xbn2 boost enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2

* START-UP LEG
* The leg injects into ng while ts is low. A copy of the loop current lifts ts against a weak
* pull-down that is always on, so the leg rearms whenever the loop stops, also after a supply
* ramp or dip with en held high, and stops as soon as the loop conducts. While en is low ts is
* clamped to avss and the pull-down carries nothing.
* 2/6 lvt copies about 1.5 uA, several times the pull-down at every corner
xmts ts pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twelve 0.42/15 devices in series sink about 0.3 uA. Their gates sit at avdd, because gates
* at en couple ts above the inverter threshold at every wake-up.
xtp1 ts avdd tp1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp2 tp1 avdd tp2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp3 tp2 avdd tp3 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp4 tp3 avdd tp4 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp5 tp4 avdd tp5 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp6 tp5 avdd tp6 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp7 tp6 avdd tp7 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp8 tp7 avdd tp8 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp9 tp8 avdd tp9 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp10 tp9 avdd tp10 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp11 tp10 avdd tp11 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
xtp12 tp11 avdd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=2 ps=2
* minimum logic, it switches once a wake-up
xtsc ts enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsdp sx ts avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsdn sx ts avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsp1 stb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsp2 stb sx avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsn1 stb en sn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xsn2 sn sx avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
* 0.5/1 injects about 8 uA, which starts the loop in about 0.2 us at tt
xst ng stb avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* WAKE BOOST
* The boost sinks take their gate from ng through a transmission gate and are grounded
* when the boost ends, so turning them off leaves ng almost undisturbed.
xgn nb boost ng avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xgp nb boostb ng avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xgc nb boostb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xbip boostb boost avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xbin boostb boost avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
* Each line is boosted to only about three times its current. A boost drives the receiving
* diode to the level of the boosted current, so a stronger or longer one leaves the line far
* past its final level when it ends.
* 6/2 gives about three times the 12/12 sink, and its short L keeps nb light
xbd ib_dac nb avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ib_core carries the bias bank's cascode and mirror gates, whose slew at slow_cold held the
* cosine followers' wake, and with it their kick on ref_c, past 3 us
xbc ib_core nb avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends rebquad_reference_loop
