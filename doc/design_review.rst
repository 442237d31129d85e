Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had the
requirements and the plan alone. Each finding below was shown with a failing
case, and the plan now carries its fix. Later cases, found on a second reading
of the plan, follow in the second table. The third table holds the review of
the first cut of the circuits, worked from its netlists and its sign-off run,
the fourth the review of the changed dual shaper, made with the
requirements and the changed plan alone, and the fifth the review of the
landed design. The sixth table holds the review of the landed design after
the tracking work, and the seventh the review of the two-density squarer's
plan, made with the requirements and that plan alone.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PMOS combiner switches need their source at \|Vth\| plus overdrive plus
       body effect above avss (0.81 V at typical, 0.96 V at slow_cold), above
       the saturation limit of the ref-side sine device. The sine compresses at
       every corner.
     - High
     - NMOS (nfet_01v8) switches driven to avdd, in triode, so each shaper drain
       follows its load within tens of millivolts.
     - sine_sfdr and no_clipping rows; the combiner bench prints the drain lift
       across a switch at each corner.
   * - 2
     - The lvt mobility follows Vth (negative ua). With res_high_po throughout,
       the peak spans 0.54 to 1.59 of typical, and overdrives shrink to 0.6 of
       typical at slow_cold.
     - High
     - The reference resistor and the DAC string are one n+ diffusion type
       (tc1 near +1.4e-3/K). Loads stay res_high_po. V_BS raised.
     - peak_ratio row at every corner; reference bench at the corners.
   * - 3
     - Clamped gate lines wake too slowly. A 7 pF tail line slewed by 2.6 uA
       at slow_cold reaches 1% near 5 us after enable, against 3 us.
     - High
     - A timed wake boost of about ten times each line's current from the
       reference.
     - settling and reference_start rows at every corner.
   * - 4
     - Separate ref_s and ref_c legs are kicked by each triangle step, mismatch
       by about 1 mV per sigma, and raise the DAC network current to 190 uA.
     - High
     - One string tri, R_tri, ref_s, 2 phi R_tri, ref_c, R_bot with the DAC's
       complement current into ref_s.
     - sine_sfdr_typical and sine_sfdr_mismatch rows; power_enabled row.
   * - 5
     - About 1.3 pF of pair gate on tri at 5 kohm gives a 10 to 12.5 ns time
       constant, and the seventh harmonic rises to 50 dBc at 15 ns.
     - Medium
     - tau of tri against ref_s held under 6 ns.
     - The whole bench prints tri_tau_ns.
   * - 6
     - The mismatch allowance was sized near the median; 30 passing samples
       need 3.14 sigma.
     - High
     - Budget at 3.14 sigma including extraction, under 2.45e-3 per sigma.
     - sine_sfdr_mismatch row (30 samples), on the extracted core once it is
       drawn.
   * - 7
     - alpha and gamma came from two bias lines in two cells, with tails at
       different Vsd. The Early effect alone gives 0.42%.
     - Medium
     - One line into the core; alpha I0 and the cosine shaper's currents from
       one cascoded common-centroid bank in the sine shaper cell.
     - The shaper DC bench prints the alpha to gamma error. The model bench,
       not built yet, will take the bank's ratio at each corner.
   * - 8
     - With the DC bin in the SFDR, a 0.5% load mismatch turns unequal shaper
       common-mode currents into DC and a second harmonic.
     - Medium
     - Loads at w of 4 um or more, common-centroid once drawn.
     - sine_sfdr_mismatch and amplitude_mismatch rows.
   * - 9
     - The model omitted the octant-boundary step, settling and glitch, a
       2.3 dB gap by construction.
     - Medium
     - Model block benches biased from the reference cell and driven from the
       DAC cell, with a per-step mid-interval residue.
     - model_agreement row, which the model bench will measure; that bench is
       not built yet and stands in signoff/pending.
   * - 10
     - The power table left out the string and the bias diodes: 344 uA.
     - Medium
     - Recomputed with every branch listed.
     - power_enabled row.
   * - 11
     - CPU time missed one wave of runs.
     - Low
     - Plan corrected; one whole run is timed.
     - CPU time recorded in the README.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - At fclk/64 the folded codes are 0, 16, ..., 112 and their complements,
       so d[3:0] is always 0000 or 1111. Swapping d[0] and d[3] inside the DAC
       leaves every whole-circuit figure unchanged, yet at tw = 2^14 it gives a
       spur near -33 dBc.
     - High
     - A row of the project's own, dac_inl, holds the DAC's INL over all 128
       codes (with the string and the shapers' gate load) to 0.25 LSB at tt.
       The same bound and an SFDR of 40 dBc at tw = 2^14 belong to the model
       bench, which is not built yet and stands in signoff/pending.
     - dac_inl row (dac_step bench). With d[0] and d[3] swapped in a copy of
       the DAC, dac_step reads 7.57 LSB at tt. Model bench when built.
   * - B
     - The sine pair's common source settles with C_S / (gm1 + gm2). With
       370 um^2 devices at 25 uA this is near 28 ns, and a 30 mV triangle step
       near x = 0.5 leaves about 3 mV on the source 31 ns later, a fifth
       harmonic near 2e-3.
     - High
     - The pair devices are 222 um^2 (0.73 mV offset sigma) on a 30.6 uA tail.
       The step residue at 31 ns is 1.0e-3 of I0 for the sine and 1.6e-3 for
       the cosine at tt (shaper_step). The source-node pole is part of the
       settling budget.
     - sine_sfdr_typical and sine_sfdr rows; shaper_step bench.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cosine outputs summed to about 60 uA and moved with the code, the
       sine pair's to its 30.6 uA tail. The mid-interval common mode stepped by
       155 mV at every swap (whole bench, tt), and each shaper drain dumped its
       charge into the other load, leaving about 1% of the peak at the next
       sample.
     - High
     - Each square device has a copy whose current a 20/2 NMOS mirror pulls out
       of c_p, and the bank puts gamma I0 + 4 I_r into c_p, so the cosine sum
       is constant. The sine outputs get 9 bank units each to match it.
     - cm_step row (whole.cm_step_mv at most 10 mV, every corner).
   * - 2
     - Mismatch near twice the plan's 2.45e-3 per sigma: the V_X / V_BS path
       (DAC mirror, reference pair and mirrors, bank diode) near 1.3% per
       sigma, the tail against gamma I0 at 0.63%, a 222 um^2 sine pair, and the
       squarer's replica-to-square offset.
     - High
     - DAC units 1/8, reference mirrors 12/12, a 368 um^2 sine pair. The
       reference and DAC share stays at 0.42% per sigma, because larger square-
       law devices slowed the wake past 2 us. The squarer devices stay near 20
       um^2, because larger ones slow the source pole. Both are listed as
       missed.
     - bias_ratio rows (dac_gain_mismatch, reference_gain_mismatch,
       bias_path_mismatch); shaper_dc sigma rows; sine_sfdr_mismatch.
   * - 3
     - delta was 1.028 at slow_cold and 1.102 at fast_hot against 1.0608, and
       square B was in moderate inversion at code 127.
     - High
     - Squarer resized (5.14/4, I_r of 5 units) with delta centred between the
       corners. The drift is reduced but not closed, and square B keeps about
       0.06 V of overdrive at slow_cold. Listed as missed with the attempts in
       the design notes.
     - shaper_alpha_gamma, shaper_beta, shaper_delta and shaper_phi rows at
       every corner; shaper_headroom bench in the crossing runs.
   * - 4
     - The block benches biased the shapers from a stand-in loop and drove the
       string from behavioural sources, so every corner drift came from the
       stand-in.
     - Medium
     - shaper_dc, shaper_step and stability instantiate rebquad_reference and
       rebquad_dac, with d[6:0] through 100 ohm and kit buffers.
     - The benches themselves.
   * - 5
     - The start-up leg was armed only by an en edge. With en high while avdd
       ramps at slow_cold, the loop rested at zero current (the ramp bench
       reads 1000, its value for no start).
     - High
     - An always-on 0.3 uA pull-down on the sense node that the loop's copy
       overpowers, clamped to avss while en is low.
     - reference_start_ramp row (ramp bench, ramp and a dip to 0.6 V).
   * - 6
     - Follower loops at 32.4 degrees at fast_hot, and a cosine step residue of
       6e-3 at slow_cold.
     - High
     - Miller capacitor of about 85 fF from each follower drain to its source,
       feeds of 70 and 40 units. The stability bench opens each loop in turn
       with the other closed. The step residue is still near 2e-3 to 3e-3 of
       I0, most of it from the triangle's settling; listed as missed.
     - loop_stability row; shaper_step_residue row; dropped_miller_cap fault.
   * - 7
     - R_phi was 58 ohm of diffusion 0.98 um long, dominated by contacts the
       model leaves out (phi about 14% high).
     - Medium
     - R_phi is 41 whole string units in parallel. The string's ratio errors
       are a hand estimate in the budget (R_tri against R, 0.13% per sigma).
     - make budget; dac_step prints phi_ratio.
   * - 8
     - During the timed boost tri reached 1.4 V and the outputs 2.5 times the
       final peak for about 0.5 us after en.
     - Medium
     - No boost on ib_core, the ib_dac boost cut to about three times for about
       0.3 us, pb and ib_dac clamped to vs.
     - wake_overshoot row (whole.wake_peak_ratio at most 1.2, every corner).
   * - 9
     - i_cos lines crossed cells with no wire estimate and one floated while en
       was low; stale comments; an absolute kit path in a bench; a next-stage
       pair with no tail headroom at slow_cold; repeated comments and drivers.
     - Low
     - Wire estimates on i_cos1 to i_cos3, every line clamped, comments
       corrected, $PDK_ROOT in combiner_tran, an lvt next-stage pair, one
       driver subcircuit in the DAC and one comment over each group.
     - off row (current_off); netlists.

Review of the changed dual shaper
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - alpha : gamma from the plan's unit counts: gamma I0 = K - 4 I_r = 48
       units against 56 units needed for a 51-unit tail, 25.5 dBc.
     - High (on the plan's text)
     - No change to the circuit. The unit count leaves out the lvt pair's
       measured amplitude shortfall against the square law (about 10%, in the
       design notes), and the simulated alpha / gamma is within 0.4% at tt.
     - shaper_alpha_gamma row at every corner.
   * - 2
     - The squares drain into c_n near 0.1 V and their copies into the NMOS
       diode near 0.6 V, so channel-length modulation makes the copy 4% short
       at code 127 (cosine alone 53.5, 50.8 and 46.9 dBc at tt, slow_cold and
       fast_hot).
     - High
     - Not fixed. Cascoding squares and copies to one drain level is the
       proposed fix; it needs headroom that slow_cold does not leave with the
       present feeds. Listed.
     - sine_sfdr row at every corner; core_static_sfdr row.
   * - 3
     - delta does not track (-5% and +4% in the plan), which alone gives 42.6
       dBc and with the rest of the budget 38.5 dBc at slow_cold.
     - High
     - Not fixed; see case 3 of the first-cut review. Building the squarers
       from the sine pair's unit cell at the same density is the proposed fix.
     - shaper_delta row; sine_sfdr row.
   * - 4
     - Squarer and copy devices of 19.6 um^2 and an NMOS mirror at gm/I near
       19/V give 1.9e-3 per sigma for the cosine; with the sine pair and the
       V_X / V_BS path the worst of 30 is near 36.8 dBc.
     - High
     - Not fixed. Larger squarers slow the follower's source pole. Listed as
       missed.
     - sine_sfdr_mismatch row; shaper_dc sigma rows.
   * - 5
     - Square B's overdrive at code 127 is near 0.05 V by the plan's own
       ratios, not 0.107 V.
     - Medium
     - The simulated minimum is 0.10 V at tt and 0.06 V at slow_cold
       (shaper_headroom). Raising I_r to 8 units costs about 50 uW and widens
       the delta drift.
     - shaper_headroom bench in the crossing runs.
   * - 6
     - A sine step residue up to 3e-3 of I0 at 31 ns, from the triangle's
       settling, is about 0.7e-3 of spur against 0.4e-3.
     - Medium
     - Not fixed yet. A MIM bypass on ref_s is the proposed fix; ref_c already
       has 3.3 pF.
     - shaper_step_residue row.
   * - 7
     - Feed A's headroom binds at fast_hot with 1.62 V, not at slow_cold, and
       follower B's drain must stay below about 0.63 V at fast_hot.
     - Low
     - Added to the crossing runs (ff, 85 C, 1.62 V).
     - make crossings (doc/crossings.md).

Review of the landed design
---------------------------

The fifth table was worked from the landed netlists, layout script and benches
and from a clean-clone sign-off run of the landed design, whose figures it
quotes (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The dual shaper does not track by ratio over the corners. delta moves
       from -3.0% (slow_cold) to +5.7% (fast_hot) and alpha/gamma from -1.75%
       to +1.35%, so the every-corner SFDR holds with 2.1 dB to spare at
       nominal only. Square B falls to 0.061 V of overdrive at code 127 at
       slow_cold (0.059 V at ss, -40 C, 1.98 V), below the plan's strong
       inversion.
     - High
     - Not fixed. The lvt card's mobility rises with the gate field, and the
       pair and the reference follow a slope of the law while the squarer
       follows its curvature, so delta drifts by about a V_r / 2 as V_r scales
       with 1/(k'R) (design notes, shaper headroom and the cause of the delta
       drift, with the overdrive table at five corners). Eight attempts are
       recorded there; none tracks within the power budget. A squarer that
       samples its law at two densities gave a spread of 2.6% at DC but needs
       68 uA more, two more follower loops and new feed ports, and stands as
       the proposed fix.
     - shaper_alpha_gamma, shaper_delta, shaper_phi and core_static_sfdr rows
       (pending); new project row shaper_headroom, the least overdrive of the
       square-law devices at codes 0 and 127, at least 0.1 V at every corner
       (pending).
   * - 2
     - The mismatch run is at tt and the every-corner row nominal, so no run
       shows a part with an ordinary draw at slow_cold or fast_hot, where 9 and
       3 of 30 samples fall under 40 dBc.
     - High
     - `make yield` runs the whole bench over 30 fixed-seed samples at
       slow_cold and at fast_hot on the extracted core, outside CI, and writes
       doc/yield.md (worst sample, the largest spur's mean and sigma, samples
       under 40 dBc and the limiting harmonic). The shaper's mismatch is not
       reduced, so the corners still miss with an ordinary draw: 8 of 30
       samples under 40 dBc at slow_cold (worst 36.1 dBc) and 3 of 30 at
       fast_hot (worst 38.2 dBc).
     - make yield (doc/yield.md); shaper mismatch rows (pending).
   * - 3
     - clip_pct compared the crests, drawn by the cosine shaper, with a sine
       fitted to samples drawn by the sine shaper, so it read the
       alpha/gamma error (-2.19% at slow_cold) and would pass 2% of real
       compression.
     - High
     - clip_pct now fits a sine to the crest shaper's own samples (octants 1,
       2, 5 and 6, found from the record's phase) 25 degrees or more from the
       crest, leaves out the first sample after a swap, and reports the worst
       crest. A record with 2% of crest compression and a 1.75% gain step
       between the shapers reads 2% for either sign of the step. The
       sign-off run reads 0.954% at slow_cold, most of it the cosine
       shaper's own delta error between the crest and 45 degrees.
     - no_clipping row; tests/test_waveform.py.
   * - 4
     - The followers' replica, square and copy devices (about 20 um^2 each)
       were drawn side by side in two separate rows with no common centroid
       across A and B.
     - Medium
     - Partly fixed. A common centroid needs two fingers a device, and every
       two-finger squarer tried widened the delta spread or broke the follower
       loops (design notes, cosine follower islands). Each device stays one
       finger; A and B are stacked as well islands with dummies and a
       substrate ring, B mirrored, so the two squares sit one above the other.
       The script draws A B B A islands for any even finger count once the
       loops allow larger devices.
     - LVS and DRC of rebquad_cosine (core configuration); shaper mismatch
       rows (pending).
   * - 5
     - The datasheet's run sentence held a pasted CI log with a machine path;
       `.ci/run` stopped at its first pip call on Debian's externally managed
       python3; the noise estimate left out the loads, which .noise counts as
       noiseless.
     - Low
     - The datasheet generator reads the commit and the verdict from the CI
       log and is tested on a log with make's lines around the verdict. The
       Python packages go into build/venv (`make setup`, also in `.ci/run`),
       and the venv's bin comes first on PATH. The noise bench adds the
       loads' 4kT/R_L through their transimpedance from an AC run: 44.6 uV
       of the 236 uV at tt.
     - tests/test_datasheet.py; a clean-clone `.ci/run` with Debian's python3
       first on PATH and an empty HOME; output_noise row.

Review of the landed design after the tracking work
---------------------------------------------------

The sixth table was worked from the landed netlists, notes and benches of the
single-density core and from the project's measurement code run on ideal
dual-shaper records.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One density cannot track at any current. Tracking needs V_r = 2 V_pair
       / 3, about 231 mV at tt, below the largest w (249 mV at tt, set by beta
       and the fold), so square B is cut off at code 127 wherever one density
       tracks. The design notes' estimate of about 130 uA with I_r near 28
       units was wrong, because 28 units put V_r near 830 mV and move the
       drift the wrong way.
     - High
     - The note and the headroom row's pending reason are corrected. The
       cosine shaper now samples the law at two densities (design notes, two-
       density squarer): delta spreads 2.2% over the corners (-0.88, -2.51 and
       -0.32%) against 8.7%.
     - shaper_delta at every corner; `make yield` at slow_cold and fast_hot.
   * - 2
     - The power table of the plan (163 uA) was half of what the netlists drew
       (about 300 uA at tt), with the DAC's array into the string 34% of the
       IP, so the squarer that tracks looked unaffordable.
     - High
     - A table of every branch at tt, before and after, is in the design notes
       (power_branches design bench). R_tri of two units was built and not
       kept: it cost 4.7 dB of sine SFDR at tt, ref_start at fast_hot and the
       clipping row. The current came from the c_n level shift (7 units of
       constant rather than 19), half-width copies into 1:2 mirrors and feeds
       sized to the shunts' least current. The whole bench reads 579.7 uW at
       tt (extracted core, commit e6604d0).
     - power_enabled row; power_branches design bench.
   * - 3
     - The clipping figure read the cosine's curvature. On ideal dual-shaper
       records with no clipping it read +0.86% with slow_cold's shaper errors
       and -1.88% with fast_hot's, and a real 2% flat clip read +0.16% with
       fast_hot's.
     - High
     - clip_pct fits the crest shaper's own quadratic law in the folded phase,
       with the output's offset and each crest's sign, to its samples from 15
       degrees out taken in pairs about each crest, and reads each crest
       against the law at the crest's x. Records with delta at +-6% and phi at
       +-0.01 read within +-0.1%, and a 2% clip with delta at +-6% reads 2.0
       +- 0.1%.
     - no_clipping row; tests/test_waveform.py.
   * - 4
     - The step residue and the fall of the SFDR at tw = 2^19 and 2^20 were
       put on the triangle, whose 3.4 ns leaves about 1e-4 of a step at 31 ns,
       while the model's shares correspond to 13 and 18 ns.
     - Medium
     - shaper_step runs 16, 32 and 64-code steps each way and prints the
       residue of every follower node, the sine pair's common source, the copy
       mirror and the triangle. The sine's share is its pair's common source
       (about 14 ns), the cosine's follower A's loop and the copy mirror; the
       followers do not slew at 64-code steps. The model's shares are fitted
       at 8 to 64-code steps. The followers were not resized, because they do
       not slew, and tw = 2^19 still reads 36.3, 34.7 and 38.4 dBc (listed as
       open).
     - shaper_step_residue row (pending); whole at tw = 2^19 (design runs,
       design notes); model_agreement row.
   * - 5
     - The yield report took the commit when it wrote the report, not when its
       runs started, and did not flag a dirty tree.
     - Low
     - `make yield` writes the commit and a dirty flag into the run folder
       before the runs, and the report reads that record and fails without it.
     - tests/test_yield_report.py.
   * - 6
     - The squarer overshot on waking. In octant 1 the sine output, drawn by
       the squarer, reached 1.117 of its final peak at tt after sitting near
       zero until 1.5 us, and wake_overshoot read 1.225 at slow_cold, while
       the DAC boosts tried left it unchanged.
     - Medium
     - The two-density squarer with its feeds and constants wakes without
       overshoot: wake_peak_ratio reads 1.00, 0.985 and 1.013 at tt, slow_cold
       and fast_hot (whole, extracted core, commit e6604d0). Its wake moved
       V(ref_c) instead, through the gates on ref_c, and that is held inside 2
       us by a boost on ib_core and 16/4 sinks (design notes, followers' wake
       kicked ref_c). At ff, 85 C, 1.98 V with high R and C the crossing run
       reads 1.55 (listed as open).
     - wake_overshoot and reference_start rows at every corner; crossing runs.

Review of the two-density squarer's plan
----------------------------------------

The seventh table comes from a reviewer who had the requirements and the
changed plan alone, worked by hand calculation. The runs named in the fix
column were made here afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Dense follower A2 cannot hold its source at fast, hot and low supply.
       Its source sits at V(tri) + |Vth| + 2 V_r, about 1.75 V at ff, 85 C,
       while the rail at 1.62 V leaves about 1.60 V, and a feed needs about
       0.145 V. The cosine segment is then wrong by tens of percent.
     - High
     - Not fixed. It fails with any warm die at 1.62 V, typical and slow
       devices too (28.5 and 31.2 dBc at 85 C, extracted). Three attempts
       that lowered ref_c are in the design notes.
     - sine_sfdr_low_supply_hot row; crossing runs.
   * - 2
     - The plan's own mismatch figures (alpha/gamma 0.84%, beta 0.98% and
       delta 1.37% per sigma) exceed its mismatch budget of 2.45e-3 of spur
       per sigma, and the dense pair doubled the squarer's share of
       alpha/gamma.
     - High
     - Not fixed. With the drawn core the figures read 1.10%, 0.75% and 1.21%
       per sigma (shaper_dc, 30 samples at tt, extracted, commit e6604d0).
       Squarer devices of four times the area were tried on the dense pair and
       moved alpha/gamma only from 0.84% to 0.78% on the schematic, and larger
       main devices had destabilised the followers before (design notes). The
       mismatch rows stay open with their figures, and the SFDR over the 30
       samples is judged by its own row.
     - sine_sfdr_mismatch row (30 samples at tt); shaper mismatch rows; `make
       yield`.
   * - 3
     - Doubling R_tri and R_bot erases the 45 dBc margin at tt. The triangle's
       time constant near 6.8 ns breaks the plan's 6 ns and adds to the
       shapers' own settling, and the doubled R_bot doubles the ripple of
       V(ref_c).
     - High
     - R_tri stays one unit. The run confirmed the case: 44.27 dBc at tt, no
       ref_start figure at fast_hot and 1.048% of clipping at slow_cold with
       R_tri of two units (whole, extracted, single-density core). The current
       was found in the shapers (fault 2 of the sixth table).
     - sine_sfdr_typical, reference_start and no_clipping rows.
   * - 4
     - The CI time budget may not close: 34 whole-circuit runs at the planned
       3.5 CPU minutes take 119 of the 150 minutes, and the changed core adds
       four feedback loops to every run.
     - Medium
     - Measured on the clean-clone CI run, held to two cores and recorded in
       the README: 76.8 minutes and 142.7 CPU minutes on commit b030d68, within
       the 90 minutes and 150 CPU minutes allowed.
     - The README's run-time section.
