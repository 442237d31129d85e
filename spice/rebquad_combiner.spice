.subckt rebquad_combiner avdd avss en sel neg_sin neg_cos s_p s_n c_p c_n sin_p sin_n cos_p cos_n

* ENABLE GATING
* While en is low every gated select reads 0, so the routing rests at octant 0
* (each shaper on its own loads) and no shaper drain is left without a path.
* The n devices are of minimum size. The p devices have L = 0.25 um, which cuts the
* fast_hot leakage from 50 nA to pA.
xsel_nand_n1 sel_gated_b sel mid_sel avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xsel_nand_n2 mid_sel en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xsel_nand_p1 sel_gated_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsel_nand_p2 sel_gated_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsel_inv_n sel_gated sel_gated_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xsel_inv_p sel_gated sel_gated_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16

xsin_nand_n1 neg_sin_gated_b neg_sin mid_sin avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xsin_nand_n2 mid_sin en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xsin_nand_p1 neg_sin_gated_b neg_sin avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsin_nand_p2 neg_sin_gated_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsin_inv_n neg_sin_gated neg_sin_gated_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xsin_inv_p neg_sin_gated neg_sin_gated_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16

xcos_nand_n1 neg_cos_gated_b neg_cos mid_cos avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xcos_nand_n2 mid_cos en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xcos_nand_p1 neg_cos_gated_b neg_cos avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcos_nand_p2 neg_cos_gated_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcos_inv_n neg_cos_gated neg_cos_gated_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xcos_inv_p neg_cos_gated neg_cos_gated_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16

* ROUTE DECODE AND MAKE-BEFORE-BREAK DRIVERS
* One gate line drives the p and the n switch of a pair, so both legs of a
* differential path change at the same instant.
xd1 avdd avss sel_gated_b neg_sin_gated_b s_to_sin rebquad_combiner_driver
xd2 avdd avss sel_gated_b neg_sin_gated s_to_sin_swap rebquad_combiner_driver
xd3 avdd avss sel_gated neg_cos_gated_b s_to_cos rebquad_combiner_driver
xd4 avdd avss sel_gated neg_cos_gated s_to_cos_swap rebquad_combiner_driver
xd5 avdd avss sel_gated_b neg_cos_gated_b c_to_cos rebquad_combiner_driver
xd6 avdd avss sel_gated_b neg_cos_gated c_to_cos_swap rebquad_combiner_driver
xd7 avdd avss sel_gated neg_sin_gated_b c_to_sin rebquad_combiner_driver
xd8 avdd avss sel_gated neg_sin_gated c_to_sin_swap rebquad_combiner_driver


* CURRENT SWITCHES
* W/L 13 keeps Ron near 0.5 kohm at tt and 1 kohm at slow_cold, for under 50 mV of drain lift.
xs_p_sin_p s_p s_to_sin sin_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs_n_sin_n s_n s_to_sin sin_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs_p_sin_n s_p s_to_sin_swap sin_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs_n_sin_p s_n s_to_sin_swap sin_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs_p_cos_p s_p s_to_cos cos_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs_n_cos_n s_n s_to_cos cos_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs_p_cos_n s_p s_to_cos_swap cos_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs_n_cos_p s_n s_to_cos_swap cos_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_p_cos_p c_p c_to_cos cos_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_n_cos_n c_n c_to_cos cos_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_p_cos_n c_p c_to_cos_swap cos_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_n_cos_p c_n c_to_cos_swap cos_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_p_sin_p c_p c_to_sin sin_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_n_sin_n c_n c_to_sin sin_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_p_sin_n c_p c_to_sin_swap sin_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc_n_sin_p c_n c_to_sin_swap sin_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16


* LOADS
xload_sin_p sin_p avss avss sky130_fd_pr__res_high_po w=4 l=100.9 $ 8.3 kohm, w 4 um for 0.1% matching
xload_sin_n sin_n avss avss sky130_fd_pr__res_high_po w=4 l=100.9 $ 8.3 kohm, w 4 um for 0.1% matching
xload_cos_p cos_p avss avss sky130_fd_pr__res_high_po w=4 l=100.9 $ 8.3 kohm, w 4 um for 0.1% matching
xload_cos_n cos_n avss avss sky130_fd_pr__res_high_po w=4 l=100.9 $ 8.3 kohm, w 4 um for 0.1% matching


.ends rebquad_combiner

* Gate line driver: AND of two selects, fast to rise and slow to fall. The weak
* pull-down holds the old switch on for a few nanoseconds after the new one is
* fully on, so the shaper drain always sees a path.
.subckt rebquad_combiner_driver avdd avss a b line
xnand_n1 line_b a mid avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0 $ minimum logic device
xnand_n2 mid b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0 $ minimum logic device
xnand_p1 line_b a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ L 0.25 um cuts fast_hot leakage from 50 nA to pA
xnand_p2 line_b b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ L 0.25 um cuts fast_hot leakage from 50 nA to pA
xup line line_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ strong pull-up, line rises in about 0.3 ns, L 0.25 um for leakage
xdown line line_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=2.0 ps=2.0 $ long weak pull-down sets the break delay
.ends rebquad_combiner_driver
