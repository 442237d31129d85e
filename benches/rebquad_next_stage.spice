.subckt rebquad_next_stage avdd avss in_p in_n

* INPUT CAPACITANCE
xcap_p in_p avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF, front-end sampling and routing load
xcap_n in_n avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF, front-end sampling and routing load

* TAIL BIAS
xbias_res bias avss avss sky130_fd_pr__res_high_po w=1 l=180 $ 59 kohm sets about 10 uA through the diode at tt
xbias_diode bias bias avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ mirror reference, L 1 um for output resistance
xtail tail bias avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 1:1 copy of the diode

* INPUT PAIR
* lvt, because a regular pfet_01v8 pair with inputs near 0.45 V leaves its tail
* no headroom at 1.62 V and -40 C. The n-well is tied to the tail.
xin_p out_n in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 20 um^2 for about 2 mV offset sigma
xin_n out_p in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 20 um^2 for about 2 mV offset sigma
xload_p out_p avss avss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm, 0.1 V drop keeps the pair saturated
xload_n out_n avss avss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm, 0.1 V drop keeps the pair saturated

.ends rebquad_next_stage
