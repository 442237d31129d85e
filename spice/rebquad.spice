.subckt rebquad avdd avss en d0 d1 d2 d3 d4 d5 d6 sel neg_sin neg_cos sin_p sin_n cos_p cos_n

* BIAS AND TRIANGLE
xreference avdd avss en ib_dac ib_core rebquad_reference
xdac avdd avss en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c rebquad_dac

* DUAL SHAPER
xsine avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 rebquad_sine
xcosine avdd avss en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n rebquad_cosine

* OCTANT COMBINER
xcombiner avdd avss en sel neg_sin neg_cos s_p s_n c_p c_n sin_p sin_n cos_p cos_n rebquad_combiner

* WIRE ESTIMATES
* About 150 um of minimum metal 1 between blocks, 0.2 fF/um with fringe.
cw_ib_dac ib_dac avss 30f
cw_ib_core ib_core avss 30f
cw_tri tri avss 30f
cw_ref_s ref_s avss 30f
cw_ref_c ref_c avss 30f
cw_s_p s_p avss 20f
cw_s_n s_n avss 20f
cw_c_p c_p avss 20f
cw_c_n c_n avss 20f
cw_i_cos1 i_cos1 avss 20f
cw_i_cos2 i_cos2 avss 20f
cw_i_cos3 i_cos3 avss 20f
cw_i_cos4 i_cos4 avss 20f
cw_i_cos5 i_cos5 avss 20f
cw_i_cos6 i_cos6 avss 20f

.ends
