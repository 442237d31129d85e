shaper overdrive and saturation margin at both ends of the triangle

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rebquad_sine.spice
.include $ROOT/spice/rebquad_cosine.spice

.include $ROOT/benches/blocks/shaper_fixture.spice

* SHAPERS
* Built from the cells' schematic cores, whose device names the probes need. The cores are
* the cells' own, with every loop closed, and the extraction adds capacitance only.
xsine avdd 0 en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 bank_g bank_g rebquad_sine_core
xcosine avdd 0 en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n
+ drain_a drain_a drain_b drain_b drain_a2 drain_a2 drain_b2 drain_b2 rebquad_cosine_core

.control
set num_threads=1

* OPERATING POINTS
* Two operating points rather than a sweep, because a DC sweep through the DAC logic needs
* gmin stepping at nearly every point. Each point gets a plot of its own, so the least
* overdrive at code 0 reaches the second point through a variable.

alter vcode dc = 0
op
let ov_pair_p_c0 = abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_pair_p_c0 = abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_pair_n_c0 = abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_pair_n_c0 = abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_a_c0 = abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_a_c0 = abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_a_c0 = abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_a_c0 = abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_a_c0 = abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_a_c0 = abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_b_c0 = abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_b_c0 = abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_b_c0 = abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_b_c0 = abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_b_c0 = abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_b_c0 = abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_a2_c0 = abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_a2_c0 = abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_a2_c0 = abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_a2_c0 = abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_a2_c0 = abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_a2_c0 = abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_b2_c0 = abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_b2_c0 = abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_b2_c0 = abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_b2_c0 = abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_b2_c0 = abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_b2_c0 = abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_shunt_a_c0 = abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_a_c0 = abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_shunt_b_c0 = abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_b_c0 = abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_shunt_a2_c0 = abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_a2_c0 = abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_shunt_b2_c0 = abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_b2_c0 = abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_sink_a_c0 = abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_a_c0 = abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_sink_b_c0 = abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_b_c0 = abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_sink_a2_c0 = abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_a2_c0 = abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_sink_b2_c0 = abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_b2_c0 = abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_feed_a_c0 = abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a_c0 = abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_a_casc_c0 = abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a_casc_c0 = abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b_c0 = abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b_c0 = abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b_casc_c0 = abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b_casc_c0 = abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_a2_c0 = abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a2_c0 = abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_a2_casc_c0 = abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a2_casc_c0 = abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b2_c0 = abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b2_c0 = abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b2_casc_c0 = abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b2_casc_c0 = abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_tail_c0 = abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_tail_c0 = abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_tail_casc_c0 = abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_tail_casc_c0 = abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_cn_c0 = abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_cn_c0 = abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_cn_casc_c0 = abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_cn_casc_c0 = abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_diode_c0 = abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vth])
let sat_copy_diode_c0 = abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vdsat])
let ov_copy_out_c0 = abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vth])
let sat_copy_out_c0 = abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vdsat])
let ov_copy2_diode_c0 = abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vth])
let sat_copy2_diode_c0 = abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vdsat])
let ov_copy2_out_c0 = abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vth])
let sat_copy2_out_c0 = abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vdsat])

* least square-law overdrive at code 0
* A probe that fails leaves its entry at zero, which fails the row.
let ov_square_law = vector(14)*0
let ov_square_law[0] = ov_pair_p_c0
let ov_square_law[1] = ov_pair_n_c0
let ov_square_law[2] = ov_replica_a_c0
let ov_square_law[3] = ov_square_a_c0
let ov_square_law[4] = ov_copy_a_c0
let ov_square_law[5] = ov_replica_b_c0
let ov_square_law[6] = ov_square_b_c0
let ov_square_law[7] = ov_copy_b_c0
let ov_square_law[8] = ov_replica_a2_c0
let ov_square_law[9] = ov_square_a2_c0
let ov_square_law[10] = ov_copy_a2_c0
let ov_square_law[11] = ov_replica_b2_c0
let ov_square_law[12] = ov_square_b2_c0
let ov_square_law[13] = ov_copy_b2_c0
let ov_min_c0 = vecmin(ov_square_law)
set ov_min_c0 = "$&ov_min_c0"

echo "ov_pair_p_c0_v = $&ov_pair_p_c0"
echo "sat_pair_p_c0_v = $&sat_pair_p_c0"
echo "ov_pair_n_c0_v = $&ov_pair_n_c0"
echo "sat_pair_n_c0_v = $&sat_pair_n_c0"
echo "ov_replica_a_c0_v = $&ov_replica_a_c0"
echo "sat_replica_a_c0_v = $&sat_replica_a_c0"
echo "ov_square_a_c0_v = $&ov_square_a_c0"
echo "sat_square_a_c0_v = $&sat_square_a_c0"
echo "ov_copy_a_c0_v = $&ov_copy_a_c0"
echo "sat_copy_a_c0_v = $&sat_copy_a_c0"
echo "ov_replica_b_c0_v = $&ov_replica_b_c0"
echo "sat_replica_b_c0_v = $&sat_replica_b_c0"
echo "ov_square_b_c0_v = $&ov_square_b_c0"
echo "sat_square_b_c0_v = $&sat_square_b_c0"
echo "ov_copy_b_c0_v = $&ov_copy_b_c0"
echo "sat_copy_b_c0_v = $&sat_copy_b_c0"
echo "ov_replica_a2_c0_v = $&ov_replica_a2_c0"
echo "sat_replica_a2_c0_v = $&sat_replica_a2_c0"
echo "ov_square_a2_c0_v = $&ov_square_a2_c0"
echo "sat_square_a2_c0_v = $&sat_square_a2_c0"
echo "ov_copy_a2_c0_v = $&ov_copy_a2_c0"
echo "sat_copy_a2_c0_v = $&sat_copy_a2_c0"
echo "ov_replica_b2_c0_v = $&ov_replica_b2_c0"
echo "sat_replica_b2_c0_v = $&sat_replica_b2_c0"
echo "ov_square_b2_c0_v = $&ov_square_b2_c0"
echo "sat_square_b2_c0_v = $&sat_square_b2_c0"
echo "ov_copy_b2_c0_v = $&ov_copy_b2_c0"
echo "sat_copy_b2_c0_v = $&sat_copy_b2_c0"
echo "ov_shunt_a_c0_v = $&ov_shunt_a_c0"
echo "sat_shunt_a_c0_v = $&sat_shunt_a_c0"
echo "ov_shunt_b_c0_v = $&ov_shunt_b_c0"
echo "sat_shunt_b_c0_v = $&sat_shunt_b_c0"
echo "ov_shunt_a2_c0_v = $&ov_shunt_a2_c0"
echo "sat_shunt_a2_c0_v = $&sat_shunt_a2_c0"
echo "ov_shunt_b2_c0_v = $&ov_shunt_b2_c0"
echo "sat_shunt_b2_c0_v = $&sat_shunt_b2_c0"
echo "ov_sink_a_c0_v = $&ov_sink_a_c0"
echo "sat_sink_a_c0_v = $&sat_sink_a_c0"
echo "ov_sink_b_c0_v = $&ov_sink_b_c0"
echo "sat_sink_b_c0_v = $&sat_sink_b_c0"
echo "ov_sink_a2_c0_v = $&ov_sink_a2_c0"
echo "sat_sink_a2_c0_v = $&sat_sink_a2_c0"
echo "ov_sink_b2_c0_v = $&ov_sink_b2_c0"
echo "sat_sink_b2_c0_v = $&sat_sink_b2_c0"
echo "ov_feed_a_c0_v = $&ov_feed_a_c0"
echo "sat_feed_a_c0_v = $&sat_feed_a_c0"
echo "ov_feed_a_casc_c0_v = $&ov_feed_a_casc_c0"
echo "sat_feed_a_casc_c0_v = $&sat_feed_a_casc_c0"
echo "ov_feed_b_c0_v = $&ov_feed_b_c0"
echo "sat_feed_b_c0_v = $&sat_feed_b_c0"
echo "ov_feed_b_casc_c0_v = $&ov_feed_b_casc_c0"
echo "sat_feed_b_casc_c0_v = $&sat_feed_b_casc_c0"
echo "ov_feed_a2_c0_v = $&ov_feed_a2_c0"
echo "sat_feed_a2_c0_v = $&sat_feed_a2_c0"
echo "ov_feed_a2_casc_c0_v = $&ov_feed_a2_casc_c0"
echo "sat_feed_a2_casc_c0_v = $&sat_feed_a2_casc_c0"
echo "ov_feed_b2_c0_v = $&ov_feed_b2_c0"
echo "sat_feed_b2_c0_v = $&sat_feed_b2_c0"
echo "ov_feed_b2_casc_c0_v = $&ov_feed_b2_casc_c0"
echo "sat_feed_b2_casc_c0_v = $&sat_feed_b2_casc_c0"
echo "ov_tail_c0_v = $&ov_tail_c0"
echo "sat_tail_c0_v = $&sat_tail_c0"
echo "ov_tail_casc_c0_v = $&ov_tail_casc_c0"
echo "sat_tail_casc_c0_v = $&sat_tail_casc_c0"
echo "ov_cn_c0_v = $&ov_cn_c0"
echo "sat_cn_c0_v = $&sat_cn_c0"
echo "ov_cn_casc_c0_v = $&ov_cn_casc_c0"
echo "sat_cn_casc_c0_v = $&sat_cn_casc_c0"
echo "ov_copy_diode_c0_v = $&ov_copy_diode_c0"
echo "sat_copy_diode_c0_v = $&sat_copy_diode_c0"
echo "ov_copy_out_c0_v = $&ov_copy_out_c0"
echo "sat_copy_out_c0_v = $&sat_copy_out_c0"
echo "ov_copy2_diode_c0_v = $&ov_copy2_diode_c0"
echo "sat_copy2_diode_c0_v = $&sat_copy2_diode_c0"
echo "ov_copy2_out_c0_v = $&ov_copy2_out_c0"
echo "sat_copy2_out_c0_v = $&sat_copy2_out_c0"

alter vcode dc = 127
op
let ov_pair_p_c127 = abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_pair_p_c127 = abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_pair_n_c127 = abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_pair_n_c127 = abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_a_c127 = abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_a_c127 = abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_a_c127 = abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_a_c127 = abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_a_c127 = abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_a_c127 = abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_b_c127 = abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_b_c127 = abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_b_c127 = abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_b_c127 = abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_b_c127 = abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_b_c127 = abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_a2_c127 = abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_a2_c127 = abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_a2_c127 = abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_a2_c127 = abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_a2_c127 = abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_a2_c127 = abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_replica_b2_c127 = abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_replica_b2_c127 = abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_square_b2_c127 = abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_square_b2_c127 = abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_b2_c127 = abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_copy_b2_c127 = abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_shunt_a_c127 = abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_a_c127 = abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_shunt_b_c127 = abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_b_c127 = abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_shunt_a2_c127 = abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_a2_c127 = abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_a2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_shunt_b2_c127 = abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_shunt_b2_c127 = abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcosine.xfollower_b2.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ov_sink_a_c127 = abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_a_c127 = abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_sink_b_c127 = abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_b_c127 = abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_sink_a2_c127 = abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_a2_c127 = abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_a2.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_sink_b2_c127 = abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vth])
let sat_sink_b2_c127 = abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xfollower_b2.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ov_feed_a_c127 = abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a_c127 = abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_a_casc_c127 = abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a_casc_c127 = abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b_c127 = abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b_c127 = abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b_casc_c127 = abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b_casc_c127 = abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_a2_c127 = abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a2_c127 = abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_a2_casc_c127 = abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_a2_casc_c127 = abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_a2_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b2_c127 = abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b2_c127 = abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_feed_b2_casc_c127 = abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_feed_b2_casc_c127 = abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xfeed_b2_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_tail_c127 = abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_tail_c127 = abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_tail_casc_c127 = abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_tail_casc_c127 = abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_cn_c127 = abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_cn_c127 = abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_cn_casc_c127 = abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vth])
let sat_cn_casc_c127 = abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsine.xcn_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ov_copy_diode_c127 = abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vth])
let sat_copy_diode_c127 = abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy_diode.msky130_fd_pr__nfet_01v8[vdsat])
let ov_copy_out_c127 = abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vth])
let sat_copy_out_c127 = abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy_out.msky130_fd_pr__nfet_01v8[vdsat])
let ov_copy2_diode_c127 = abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vth])
let sat_copy2_diode_c127 = abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy2_diode.msky130_fd_pr__nfet_01v8[vdsat])
let ov_copy2_out_c127 = abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vth])
let sat_copy2_out_c127 = abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcosine.xcopy2_out.msky130_fd_pr__nfet_01v8[vdsat])

* least square-law overdrive at code 127
* A probe that fails leaves its entry at zero, which fails the row.
let ov_square_law = vector(15)*0
let ov_square_law[0] = ov_pair_p_c127
let ov_square_law[1] = ov_pair_n_c127
let ov_square_law[2] = ov_replica_a_c127
let ov_square_law[3] = ov_square_a_c127
let ov_square_law[4] = ov_copy_a_c127
let ov_square_law[5] = ov_replica_b_c127
let ov_square_law[6] = ov_square_b_c127
let ov_square_law[7] = ov_copy_b_c127
let ov_square_law[8] = ov_replica_a2_c127
let ov_square_law[9] = ov_square_a2_c127
let ov_square_law[10] = ov_copy_a2_c127
let ov_square_law[11] = ov_replica_b2_c127
let ov_square_law[12] = ov_square_b2_c127
let ov_square_law[13] = ov_copy_b2_c127
let ov_square_law[14] = $ov_min_c0
let ov_min = vecmin(ov_square_law)

echo "ov_pair_p_c127_v = $&ov_pair_p_c127"
echo "sat_pair_p_c127_v = $&sat_pair_p_c127"
echo "ov_pair_n_c127_v = $&ov_pair_n_c127"
echo "sat_pair_n_c127_v = $&sat_pair_n_c127"
echo "ov_replica_a_c127_v = $&ov_replica_a_c127"
echo "sat_replica_a_c127_v = $&sat_replica_a_c127"
echo "ov_square_a_c127_v = $&ov_square_a_c127"
echo "sat_square_a_c127_v = $&sat_square_a_c127"
echo "ov_copy_a_c127_v = $&ov_copy_a_c127"
echo "sat_copy_a_c127_v = $&sat_copy_a_c127"
echo "ov_replica_b_c127_v = $&ov_replica_b_c127"
echo "sat_replica_b_c127_v = $&sat_replica_b_c127"
echo "ov_square_b_c127_v = $&ov_square_b_c127"
echo "sat_square_b_c127_v = $&sat_square_b_c127"
echo "ov_copy_b_c127_v = $&ov_copy_b_c127"
echo "sat_copy_b_c127_v = $&sat_copy_b_c127"
echo "ov_replica_a2_c127_v = $&ov_replica_a2_c127"
echo "sat_replica_a2_c127_v = $&sat_replica_a2_c127"
echo "ov_square_a2_c127_v = $&ov_square_a2_c127"
echo "sat_square_a2_c127_v = $&sat_square_a2_c127"
echo "ov_copy_a2_c127_v = $&ov_copy_a2_c127"
echo "sat_copy_a2_c127_v = $&sat_copy_a2_c127"
echo "ov_replica_b2_c127_v = $&ov_replica_b2_c127"
echo "sat_replica_b2_c127_v = $&sat_replica_b2_c127"
echo "ov_square_b2_c127_v = $&ov_square_b2_c127"
echo "sat_square_b2_c127_v = $&sat_square_b2_c127"
echo "ov_copy_b2_c127_v = $&ov_copy_b2_c127"
echo "sat_copy_b2_c127_v = $&sat_copy_b2_c127"
echo "ov_shunt_a_c127_v = $&ov_shunt_a_c127"
echo "sat_shunt_a_c127_v = $&sat_shunt_a_c127"
echo "ov_shunt_b_c127_v = $&ov_shunt_b_c127"
echo "sat_shunt_b_c127_v = $&sat_shunt_b_c127"
echo "ov_shunt_a2_c127_v = $&ov_shunt_a2_c127"
echo "sat_shunt_a2_c127_v = $&sat_shunt_a2_c127"
echo "ov_shunt_b2_c127_v = $&ov_shunt_b2_c127"
echo "sat_shunt_b2_c127_v = $&sat_shunt_b2_c127"
echo "ov_sink_a_c127_v = $&ov_sink_a_c127"
echo "sat_sink_a_c127_v = $&sat_sink_a_c127"
echo "ov_sink_b_c127_v = $&ov_sink_b_c127"
echo "sat_sink_b_c127_v = $&sat_sink_b_c127"
echo "ov_sink_a2_c127_v = $&ov_sink_a2_c127"
echo "sat_sink_a2_c127_v = $&sat_sink_a2_c127"
echo "ov_sink_b2_c127_v = $&ov_sink_b2_c127"
echo "sat_sink_b2_c127_v = $&sat_sink_b2_c127"
echo "ov_feed_a_c127_v = $&ov_feed_a_c127"
echo "sat_feed_a_c127_v = $&sat_feed_a_c127"
echo "ov_feed_a_casc_c127_v = $&ov_feed_a_casc_c127"
echo "sat_feed_a_casc_c127_v = $&sat_feed_a_casc_c127"
echo "ov_feed_b_c127_v = $&ov_feed_b_c127"
echo "sat_feed_b_c127_v = $&sat_feed_b_c127"
echo "ov_feed_b_casc_c127_v = $&ov_feed_b_casc_c127"
echo "sat_feed_b_casc_c127_v = $&sat_feed_b_casc_c127"
echo "ov_feed_a2_c127_v = $&ov_feed_a2_c127"
echo "sat_feed_a2_c127_v = $&sat_feed_a2_c127"
echo "ov_feed_a2_casc_c127_v = $&ov_feed_a2_casc_c127"
echo "sat_feed_a2_casc_c127_v = $&sat_feed_a2_casc_c127"
echo "ov_feed_b2_c127_v = $&ov_feed_b2_c127"
echo "sat_feed_b2_c127_v = $&sat_feed_b2_c127"
echo "ov_feed_b2_casc_c127_v = $&ov_feed_b2_casc_c127"
echo "sat_feed_b2_casc_c127_v = $&sat_feed_b2_casc_c127"
echo "ov_tail_c127_v = $&ov_tail_c127"
echo "sat_tail_c127_v = $&sat_tail_c127"
echo "ov_tail_casc_c127_v = $&ov_tail_casc_c127"
echo "sat_tail_casc_c127_v = $&sat_tail_casc_c127"
echo "ov_cn_c127_v = $&ov_cn_c127"
echo "sat_cn_c127_v = $&sat_cn_c127"
echo "ov_cn_casc_c127_v = $&ov_cn_casc_c127"
echo "sat_cn_casc_c127_v = $&sat_cn_casc_c127"
echo "ov_copy_diode_c127_v = $&ov_copy_diode_c127"
echo "sat_copy_diode_c127_v = $&sat_copy_diode_c127"
echo "ov_copy_out_c127_v = $&ov_copy_out_c127"
echo "sat_copy_out_c127_v = $&sat_copy_out_c127"
echo "ov_copy2_diode_c127_v = $&ov_copy2_diode_c127"
echo "sat_copy2_diode_c127_v = $&sat_copy2_diode_c127"
echo "ov_copy2_out_c127_v = $&ov_copy2_out_c127"
echo "sat_copy2_out_c127_v = $&sat_copy2_out_c127"

* LEAST SQUARE-LAW OVERDRIVE
* sine pair, replicas, squares and copies over both codes
echo "ov_min_v = $&ov_min"
.endc
.end
