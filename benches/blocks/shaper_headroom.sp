shaper headroom and overdrive over all codes

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/blocks/shaper_fixture.spice

.control
set num_threads=1

* DEVICE PROBES
save @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vds] @m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vds] @m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* TRANSFER OVER ALL CODES
dc vcode 0 127 1

* HEADROOM
* smallest overdrive and smallest Vds - Vdsat of each shaper device over the codes
let ov_pair_p = vecmin(abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vth]))
let ov_pair_n = vecmin(abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vth]))
let ov_replica_a = vecmin(abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth]))
let ov_square_a = vecmin(abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth]))
let ov_replica_b = vecmin(abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth]))
let ov_square_b = vecmin(abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vth]))
let ov_shunt_a = vecmin(@m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x2.xfollower_a.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let ov_shunt_b = vecmin(@m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x2.xfollower_b.xshunt.msky130_fd_pr__nfet_01v8_lvt[vth])
let sat_pair_p = vecmin(abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_pair_n = vecmin(abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_replica_a = vecmin(abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_a.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_square_a = vecmin(abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_a.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_replica_b = vecmin(abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_b.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_square_b = vecmin(abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xfollower_b.xsquare.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_sink_a = vecmin(@m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.x2.xfollower_a.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let sat_sink_b = vecmin(@m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.x2.xfollower_b.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let sat_feed_a = vecmin(abs(@m.x1.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xfeed_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_feed_b = vecmin(abs(@m.x1.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xfeed_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_tail_casc = vecmin(abs(@m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xtail_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ov_pair_p_v = $&ov_pair_p"
echo "ov_pair_n_v = $&ov_pair_n"
echo "ov_replica_a_v = $&ov_replica_a"
echo "ov_square_a_v = $&ov_square_a"
echo "ov_replica_b_v = $&ov_replica_b"
echo "ov_square_b_v = $&ov_square_b"
echo "ov_shunt_a_v = $&ov_shunt_a"
echo "ov_shunt_b_v = $&ov_shunt_b"
echo "sat_pair_p_v = $&sat_pair_p"
echo "sat_pair_n_v = $&sat_pair_n"
echo "sat_replica_a_v = $&sat_replica_a"
echo "sat_square_a_v = $&sat_square_a"
echo "sat_replica_b_v = $&sat_replica_b"
echo "sat_square_b_v = $&sat_square_b"
echo "sat_sink_a_v = $&sat_sink_a"
echo "sat_sink_b_v = $&sat_sink_b"
echo "sat_feed_a_v = $&sat_feed_a"
echo "sat_feed_b_v = $&sat_feed_b"
echo "sat_tail_casc_v = $&sat_tail_casc"
.endc
.end
