Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had the
requirements and the plan alone. Each finding below was shown with a failing
case, and the plan now carries its fix. Later cases, found on a second reading
of the plan, follow in the second table.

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
