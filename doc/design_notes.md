# Design notes

Design failures met while building the first cut, with their cause and fix. Figures come from schematic runs of the named bench.

## Combiner leakage when powered down

The first combiner drew 745 nA from avdd with en low at fast_hot (combiner_tran, ff, 1.98 V, 85 C). The driver pfet_01v8 devices at L = 0.15 um leak about 52 nA per um of width there. Every pfet in the combiner now has L = 0.25 um, and the block draws 0.16 nA at fast_hot.

## Sine bias bank leakage when powered down

With every bank gate clamped to avdd, the several hundred um of lvt width in the bias bank still leaked about 200 nA at fast_hot. The bank now hangs from a pfet_01v8 header (100/0.5) that en turns off, and both shaper cells draw 9.7 nA at fast_hot (shaper_dc).

## Cosine follower loop unstable with light compensation

With 0.2 pF on each follower drain, the flipped-voltage-follower loops of the cosine shaper had a negative phase margin. A 1.2 pF MIM capacitor on each drain gave 32 degrees at fast_hot, and the slower loop left a cosine step residue of 6e-3 at slow_cold. A capacitor to avss slow enough for 45 degrees left a residue of 3% at 31 ns (0.8 pF), and 0.25 pF gave only 8 degrees, because the source pole of the L = 4 um squarer devices sits near 30 MHz. Each follower now has a Miller capacitor of about 85 fF from its drain to its source, which splits the poles, and the feeds carry 70 and 40 units to keep the shunt's gm up. A series resistor for a zero was unstable in transient.

## Loops opened together

The first stability bench opened both follower loops at once. That hid their coupling through the shared sink line and read 57 degrees where one loop opened with the other closed reads 8 degrees. The stability bench now opens each loop in turn.

## Sine amplitude below the square-law estimate

The lvt pair sized for beta = 1.2204 gave about 10% less sine amplitude than alpha times its tail predicts, so the octant boundaries did not meet. The tail is 49 bank units against 48 for gamma I0, fitted at tt (shaper_dc), which brings the alpha to gamma error to 0.07%. Because this is a fit at one corner, the ratio moves by -0.8% at slow_cold and +0.5% at fast_hot.

## Whole-circuit run too slow with a unit per instance

The first DAC repeated its 2/8 unit and 2/2 cascode as 281 subcircuit instances. The whole circuit then had 4851 equations and needed about 20 minutes for the 25 us run at tt. Each bit's units are now the fingers of one source and one cascode device, so a bit's mismatch is still that of its units together, and the run takes under 7 minutes at tt.

## DAC wakes slowly

The DAC's bias line carried about 25 pF of unit gate (2/8 lvt units). The reference's boost slews it, but its last approach ran with a time constant of about 0.3 us, set by that capacitance over the gm of the input diode. The triangle reached 1% of its final value 1.85 us after en at tt and 3.53 us at slow_cold (dac_pair), and V(ref_c) reached 1% 3.25 us after en at slow_cold in the whole circuit (read at the mid-interval instants).

A first attempt at a local wake path was simulated and not adopted. The input diode drove its own node, and for a timed window a follower pulled the array line onto it against a diode eight times wider. The triangle reached 1% at 1.36 us at tt instead of 2.00 us (dac_pair), but 3.28 us at slow_cold and 2.12 us at fast_hot, V_X moved by 0.27% at fast_hot, and the powered-down current of reference and DAC rose from 55 nA to 189 nA at fast_hot. Two causes limited it. The reference's boost drags the DAC's cascode-gate line down to about 0.1 V, and it recovers through 21.4 kohm in 0.6 to 1 us. The window timer also varied from 0.9 us to 3.3 us over the corners.

The units then became 2/4, which halved the gate on the line and raised the diode's gm by about 1.4, and V(ref_c) reached 1% at 1.38 us at tt (whole bench, schematic). That unit's current sigma was near 4.3% by the matching estimate, not the 2.8% its comment gave. The units are now 1/8 (see "Bias path mismatch" below).

## Reference start read at the mid-interval instants

Read on the raw transient, V(ref_c) never stayed within 1% of its last point, because each DAC step kicks the string for a few nanoseconds by about 1% (whole bench, tt mismatch samples: 0.2417 V to 0.2466 V). The bias level is therefore read at the mid-interval instants, like the outputs, against its mean over the last four periods. Read that way, the tt run settles 2.06 us after en and slow_cold 3.25 us (whole bench, schematic).

## Start-up leg armed only by an enable edge

With en held high while avdd ramped up at slow_cold, the start-up sense node ts had no DC path. It rose with avdd through its coupling, the leg never injected, and the loop rested at zero current (ramp bench, first-cut reference: ref_start_us printed as 1000, the bench's value for a loop that never starts). ts now has an always-on pull-down of twelve 0.42/15 devices in series (about 0.3 uA) that the loop's 2/6 copy overpowers, so the leg arms whenever the loop stops and turns off once it conducts. Two intermediate versions failed. Pull-down gates tied to en lifted ts at every wake-up through their gate capacitance, and ref_start grew to 3.2 us (reference_dc, tt). A pull-down 20 um long broke the operating point at slow_cold.

## Wake overshoot

During the timed boost, tri reached 1.4 V and the differential outputs 2.5 times their final peak for about 0.5 us after en (whole bench, tt, wake_peak_ratio 2.57). The ninefold boost on ib_core drove the bias bank and the sine tail to about nine times their current, so the outputs clipped. The boost on ib_dac drove the array line pb far below its final level, and the array ran at about twice its current. pb and ib_dac were also clamped to avdd while the header's output vs sagged to 1.12 V at slow_cold, so pb was kicked above the rail when en rose. pb and ib_dac are now clamped to vs, the boost on ib_core is removed, and the boost on ib_dac is about three times its current for about 0.3 us.

## Bias path mismatch

V_X / V_BS sets beta and delta, and it follows ib_dac times the DAC's array-to-input ratio over the square root of ib_core. In the first cut this path had 0.59% per sigma from the reference and the DAC (bias_ratio, tt, 30 samples). The DAC units are now 1/8 instead of 2/4 (the same gate area on pb at twice the overdrive), and the reference's NMOS mirrors are 12/12 instead of 8/8. That gives 0.42% per sigma against the project's 0.35%. Larger square-law devices in the reference met the row but slowed the wake past 2 us. At a fixed current the sigma falls as 1/L while the line's time constant grows as L^2/Vov, so this trade is set by the 2 us start row. The attempts, each a whole-bench run at tt unless named:

- pair 26.8/12 with NMOS 16/16: 0.40% per sigma, but ref_start 2.75 us at tt
- pair 20.1/9 with NMOS 12/12: ref_start 1.94 us at tt and 2.13 us at slow_cold; with a 2/1 injector both were 1.88 us but wake_peak_ratio was 1.31 at tt
- NMOS 16/16 with a 5 x 5 um timer capacitor: ref_start 1.75 us but wake_peak_ratio 1.24 at tt
- DAC units 1/10: ref_start 2.31 us at slow_cold

## R_phi from contacts

The first-cut R_phi was 58 ohm of n+ diffusion 0.98 um long. Its contacts and ends, which the kit's model leaves out, add about 8 ohm, so phi was about 14% high (near 6e-4 of spur). R_phi is now 41 whole string units in parallel, R_tri / 41, so contacts and ends scale out of every ratio of the string.

## Output common mode stepped at every octant swap

The first cosine shaper's outputs summed to about 60 uA and moved with the code, while the sine pair summed to its 30.6 uA tail. The mid-interval common mode of each output pair stepped by 155 mV at every swap (whole bench, tt, cm_step_mv), and each shaper drain dumped its charge into the other load at the handover. A first fix routed each follower's shunt current into c_p as the complement of the square current. c_p then followed the loop rather than the square device, and the step residue was 3% with 43.4 dBc at tt. Each square device now has an identical copy on the same source and gate, whose current a 20/2 NMOS mirror pulls out of c_p, and the bank puts gamma I0 + 4 I_r straight into c_p. The sine outputs get 9 bank units each, so both shapers carry the same constant sum. A 40/4 mirror left 1.4% of the step at 31 ns, so the mirror is 20/2.

## Uncascoded feeds and narrow cascodes

With an uncascoded feed, the Vsd of follower A's feed followed tri, its current moved by 1.1% over the codes and phi shifted by +0.008. Every bank output is now cascoded, with the cascode drop cut from 25 to 14.3 kohm. Narrow feed cascodes pushed their units into triode, with 13% less current a unit and a 7.5 uA gap between the two sums, so every unit has its own 4/1 cascode.

## Sine fit read the pair offset as beta

Without an input offset in the sine fit, the pair's 0.8 mV offset read as a beta sigma of 3.2% over the mismatch run. The fit now includes the offset.

## Cosine curvature does not track over corners

In the first cut delta was 1.068 at tt, 1.028 at slow_cold and 1.102 at fast_hot against the bench's stand-in reference. With the real reference and DAC and the reworked squarer, the delta error is -2.9% at slow_cold, +1.9% at tt and +5.7% at fast_hot against the fit (shaper_dc, schematic, all 128 codes). The squarers' curvature over V_X^2 / I0 follows their own current density, which departs from the reference's square-law devices differently at each corner. A lower density tracks better but puts square B below 0.1 V of overdrive at code 127 at slow_cold. The attempts, each on shaper_dc and the whole bench:

- squarer L of 4, 6, 8 and 12 um: drift of -5.7% and +5.7% at best
- I_r from 3 to 8 units: 7 units give 0.108 V on square B at slow_cold, but the static SFDR at fast_hot fell from 42.7 to 38.9 dBc
- followers A and B of different widths: phi moved from -0.03 to -0.076
- an NMOS-diode level shift: gamma drifted by 4%
- centring delta by the squarer width: 4.91 um gave 39.9 and 47.3 dBc at slow_cold and fast_hot, 5.06 um gave 41.6 and 43.9, and 5.14 um gives 42.6 and 42.7 (whole bench, schematic)

## Shaper headroom and the cause of the delta drift

We read the overdrive and the saturation margin of every shaper device at codes 0 and 127 (shaper_headroom, schematic, replica, square and copy 5.14/4 with I_r = 5 units). The columns are tt, slow_cold (sc), fast_hot (fh) and the two crossings at ss, -40 C, 1.98 V and ff, 85 C, 1.62 V. The feeds and the tail are the bank units, and their cascodes are listed separately.

Overdrive, |Vgs| - |Vth| in mV:

| Device | tt 0 | tt 127 | sc 0 | sc 127 | fh 0 | fh 127 | ss 1.98 0 | ss 1.98 127 | ff 1.62 0 | ff 1.62 127 |
|---|---|---|---|---|---|---|---|---|---|---|
| pair_p | 347 | 439 | 232 | 297 | 463 | 578 | 236 | 303 | 458 | 572 |
| pair_n | 346 | 195 | 231 | 124 | 461 | 268 | 235 | 125 | 457 | 268 |
| replica_a | 351 | 349 | 238 | 237 | 463 | 458 | 242 | 241 | 459 | 454 |
| replica_b | 350 | 350 | 237 | 238 | 461 | 462 | 241 | 242 | 457 | 458 |
| square_a | 358 | 598 | 243 | 413 | 472 | 776 | 247 | 423 | 468 | 765 |
| square_b | 343 | 101 | 232 | 61 | 452 | 144 | 236 | 59 | 449 | 147 |
| copy_a | 358 | 598 | 243 | 413 | 472 | 776 | 247 | 423 | 468 | 765 |
| copy_b | 343 | 101 | 232 | 61 | 452 | 144 | 236 | 59 | 449 | 147 |
| shunt_a | 83 | 45 | 40 | 11 | 126 | 80 | 42 | 12 | 124 | 73 |
| shunt_b | 38 | 54 | 3 | 16 | 72 | 92 | 5 | 18 | 71 | 90 |
| sink_a | 66 | 66 | 25 | 25 | 108 | 108 | 26 | 26 | 107 | 107 |
| sink_b | 66 | 66 | 25 | 25 | 108 | 108 | 26 | 26 | 107 | 107 |
| feed_a | 214 | 214 | 145 | 145 | 283 | 283 | 148 | 148 | 280 | 280 |
| feed_a_casc | 28 | 34 | 3 | 8 | 58 | 64 | -2 | 1 | 64 | 144 |
| feed_b | 214 | 214 | 145 | 145 | 283 | 283 | 148 | 148 | 280 | 280 |
| feed_b_casc | 28 | 28 | 3 | 3 | 58 | 58 | -2 | -2 | 64 | 64 |
| tail | 214 | 214 | 145 | 145 | 283 | 283 | 148 | 148 | 280 | 280 |
| tail_casc | 28 | 30 | 3 | 5 | 58 | 60 | -2 | -1 | 65 | 74 |
| copy_diode | 55 | 86 | 16 | 39 | 95 | 132 | 17 | 41 | 93 | 130 |
| copy_out | 55 | 86 | 16 | 39 | 95 | 132 | 17 | 41 | 93 | 130 |

Saturation margin, |Vds| - |Vdsat| in mV:

| Device | tt 0 | tt 127 | sc 0 | sc 127 | fh 0 | fh 127 | ss 1.98 0 | ss 1.98 127 | ff 1.62 0 | ff 1.62 127 |
|---|---|---|---|---|---|---|---|---|---|---|
| pair_p | 596 | 526 | 757 | 702 | 460 | 381 | 761 | 704 | 454 | 375 |
| pair_n | 598 | 888 | 758 | 968 | 462 | 824 | 762 | 979 | 456 | 811 |
| replica_a | 167 | 447 | 251 | 451 | 87 | 441 | 256 | 463 | 81 | 434 |
| replica_b | 205 | 189 | 283 | 269 | 131 | 112 | 288 | 275 | 125 | 106 |
| square_a | 704 | 725 | 840 | 858 | 584 | 606 | 846 | 863 | 577 | 600 |
| square_b | 707 | 827 | 842 | 918 | 588 | 754 | 848 | 926 | 581 | 744 |
| copy_a | 156 | 188 | 233 | 259 | 81 | 114 | 239 | 265 | 75 | 108 |
| copy_b | 159 | 290 | 235 | 320 | 85 | 262 | 241 | 328 | 79 | 253 |
| shunt_a | 936 | 1198 | 1003 | 1187 | 883 | 1216 | 1012 | 1203 | 874 | 1203 |
| shunt_b | 954 | 946 | 1015 | 1009 | 906 | 895 | 1024 | 1018 | 896 | 886 |
| sink_a | 513 | 475 | 577 | 548 | 457 | 410 | 578 | 548 | 456 | 404 |
| sink_b | 467 | 483 | 540 | 553 | 403 | 422 | 541 | 554 | 402 | 421 |
| feed_a | 65 | 60 | 45 | 41 | 80 | 75 | 52 | 50 | 72 | 9 |
| feed_a_casc | 410 | 171 | 296 | 128 | 516 | 214 | 644 | 470 | 167 | -116 |
| feed_b | 65 | 65 | 46 | 46 | 80 | 80 | 52 | 52 | 72 | 72 |
| feed_b_casc | 418 | 417 | 301 | 301 | 527 | 526 | 650 | 650 | 177 | 177 |
| tail | 65 | 63 | 45 | 44 | 80 | 78 | 52 | 51 | 71 | 64 |
| tail_casc | 395 | 304 | 283 | 218 | 500 | 384 | 631 | 565 | 151 | 40 |
| copy_diode | 524 | 537 | 595 | 607 | 465 | 478 | 596 | 608 | 464 | 478 |
| copy_out | 246 | 188 | 205 | 164 | 265 | 193 | 209 | 166 | 268 | 197 |

Square B and its copy fall to 59 to 61 mV at code 127 at ss and -40 C, where square A and its copy reach 413 mV. At ff and 85 C square A reaches 776 mV. The feed, tail and bank cascodes run in weak inversion at every corner. Feed A's cascode leaves saturation at code 127 at ff, 85 C, 1.62 V (-116 mV, the feed itself keeps 9 mV), which the follower tolerates because its shunt takes whatever the feed leaves. Replica A and the two copies keep only 75 to 90 mV at the fast corners.

The sine pair and the replicas run at almost the same overdrive (347 and 350 mV at tt), yet beta stays within 0.33% over the corners while delta moves by 8.7%. The two measure the law differently. The lvt card's mobility rises with the gate field, so near these densities I = (k/2) Vov^2 (1 + a Vov). The pair's beta and the reference's loop both follow a slope of the law, which scales as k (1 + 2a V) at their own overdrive V. The squarer follows its curvature, f(V_r + w) + f(V_r - w) - 2 f(V_r) = k w^2 (1 + 3a V_r). Because V_r and the pair's overdrive both scale with 1/(k'R), delta moves as (a/2)(3 V_r - 2 V_pair), which is about a V_r / 2. With V_r from 237 mV at slow_cold to 463 mV at fast_hot, the 8.7% drift gives a near 0.8 per volt. The I_r steps at tt below (3, 5 and 7 units) give about 0.5 per volt. The estimate also explains why squarer length, width and I_r moved the centre of the drift but not its spread.

Tracking by ratio with one density would need 3 V_r = 2 V_pair, about 231 mV at tt. The largest w is 249 mV at tt (0.72 of the pair's overdrive), and it is set by beta and the fold, not by I_r. I_r sets only V_r, near 3.26 V_pair sqrt(I_r / (gamma I0)), so square B is cut off at code 127 wherever one density tracks, whatever its current. An earlier version of this note put the cost of tracking at about 130 uA, with I_r near 28 units. That estimate was wrong, because 28 units put V_r near 830 mV and move the drift the wrong way, as the run with 7 units did (spread 10.5%). A squarer at one density can't track the pair by ratio at any current, which is why the cosine shaper now samples the law at two densities (see the two-density squarer).

As a diagnostic only, we held I_r and the 4 I_r of the c_p constant at their tt values with ideal sources in a copy of the bank. The delta error then read +1.93% at tt, +0.37% at slow_cold and +2.19% at fast_hot (shaper_dc, schematic), a spread of 1.8% against 8.7%. This confirms that the drift follows V_r. A V_r that does not scale with 1/(k'R) needs a current that is not set by the reference's square law (for example a Vth over R current), which leaves the ratio plan and brings its own process spread.

The attempts on the dual shaper, each with the delta error at tt, slow_cold and fast_hot (shaper_dc, schematic, 16 codes), are listed below. None of them was kept.

- Squarer at the sine pair's length and finger width, 10/7.7 in two fingers: delta +1.89, -2.71 and +5.39%, alpha/gamma +0.30, -1.91 and +1.18%, phi error +0.0001, +0.0038 and -0.0038. The gate on each follower source grew 3.7 times and the follower loops lost their margin (-69 degrees at tt, stability, schematic), and the step residue reached 0.76 at fast_hot (shaper_step, schematic).
- I_r of 7 units, with 13 units into each sine output so that the sums stay equal: delta +6.08, +0.18 and +10.73%. Square B then keeps 0.1 V, but the spread grows to 10.5%.
- I_r of 3 units: delta -4.89, -8.96 and -1.59%, a spread of 7.4% with square B deeper in moderate inversion.
- Two fingers of 2.57/4 for each matched device, as the common-centroid layout needs: delta -0.56, -6.59 and +4.05%. With two fingers of 2.8 um, +2.66, -3.35 and +7.22%. With 7/5.4 in two fingers, +0.83, -4.68 and +4.91%. Narrow fingers widen the spread.
- Squarer length of 2 um and 15.5 um at W/L 1.29: spreads of 9.9% and 7.8%.
- The bodies of both followers' devices at avdd, so that A and B could share one well: delta +6.59, +1.00 and +10.80%, with a phi error near +0.012 because the body effect now moves with follower A's source.
- The copies' drains held at the level of c_n (diagnostic, ideal source): delta moved by +2.2 to +2.7% at all three corners, the alpha/gamma spread fell from 3.1% to 2.5%, and the phi error at fast_hot grew to -0.0084.
- A squarer that samples its law at two densities, as the reference does. A second pair of followers, with a quarter of the square-law width and the same I_r, runs at twice the replica overdrive, and its square current enters the output with the opposite sign. The curvature term then weighs the field dependence at about 2/3 of V_r. With 6.85/4 and 1.71/4 devices, a c_n constant of 20 units that keeps the second copy mirror saturated, and untrimmed feeds, delta read -0.69, -2.40 and +0.15% (a spread of 2.6%), alpha/gamma +3.37, +1.90 and +4.06% before the constant was refitted, and the phi error reached -0.009 at fast_hot. The supply rose from 302 to 370 uA at tt (shaper_dc, schematic). It was not kept, because it needs two more follower loops in the stability bench, feed ports for them and a c_n feed, and its current does not fit the power budget yet.

Until the two-density squarer was built, the design stayed with the 5.14/4 squarer devices in one finger and I_r = 5 units. That gave 49.07 dBc at tt, 42.71 at slow_cold and 42.69 at fast_hot (whole, schematic). The cosine cell's devices now sit in a core subcircuit whose follower loops close at the cell, so that the headroom bench can read them by name on the drawn cell too.

## Larger squarer devices destabilise the followers

A squarer of 10/7.7 (two fingers) put about 3.7 times the gate capacitance on each follower source. The source pole, already near 30 MHz with the 5.14/4 devices, fell inside the loop's unity gain, and the worst margin over the corners went from 60 degrees to -69 degrees (stability, schematic), with a step residue of 0.76 at fast_hot against 2.0e-3 (shaper_step, schematic). The squarer devices therefore stay at 5.14/4, one finger each. Any larger squarer needs more shunt current or new compensation first.

## Extracted core too slow to simulate

signoff's extraction gives every finger as a device of its own, and the sine cell's bias bank came out as 596 transistors. One whole run at tt with that netlist took 10.3 CPU minutes, against 3.0 with the parallel fingers merged into multi-finger devices (`make extract`, python/rebquad/fingers.py), and both gave 48.08 dBc. The whole-circuit runs use the merged netlist, which holds every capacitor of the extraction.

## DC sweeps through the DAC's logic converge slowly

A DC sweep over the 128 codes with the real DAC needs gmin stepping at most code changes, about 1 s a point, because the DAC's switch drivers flip between points. The core's static transfer is therefore read from a transient that holds each state for 125 ns (core_static), and shaper_dc fits 16 codes (7 to 127 in steps of 8) rather than all 128. The coarser fit moves alpha/gamma by +0.15% and beta by -0.16% against the full sweep at tt.

## Squarer fingers moved delta

The first drawing split each replica, square and copy device into two fingers of half the width, interleaved as r s c c s r. The kit's model gives a narrower finger a different threshold and mobility, so the extracted delta sat 2.4% below the schematic's at every corner (-6.6% at slow_cold, shaper_dc, extracted), and the whole circuit gave 38.9 dBc at slow_cold against 42.6 on the schematic. With each device drawn as one finger of 5.14 um, as in the schematic, the extracted delta matched the schematic's within 0.1%. The layout has since kept every finger at the schematic's finger width (see Cosine follower islands).

## Cosine follower islands

The linear term cancels only as far as the replica, square and copy of each follower match, and followers A and B match each other. Their bodies are their own follower's source (i_cos2 for A, i_cos3 for B, i_cos4 for A2, i_cos5 for B2), so no two followers can share a well. The layout script draws the followers as n-well islands stacked A2 A B B2, each holding one finger of the replica, square and copy between two dummies, with a substrate ring on avss around every island. The lower two islands are placed r s c and the upper two c s r, so the squares of each pair sit one above the other and the replicas and copies are crossed. The main pair sits in the middle of the stack and the dense pair is split around it, so both pairs share the stack's centre. With nf fingers a device the script stacks the islands A B B A once for every two fingers. Finger width, L and finger count are set once at the top of the cosine section.

A common centroid needs at least two fingers a device, and no two-finger squarer kept the shaper working. Two fingers of 2.57/4 widened the delta spread from 8.7% to 10.6%, two of 2.8 um and 7/5.4 in two fingers were also worse, and 10/7.7 in two fingers left the follower loops at -69 degrees (shaper_dc and stability, schematic; see the attempts under the cause of the delta drift). Each device therefore stays one finger, which makes each pair interdigitated rather than common-centroid.

The copies are half the width of their squares (3.67 um and 0.92 um against 7.34 um and 1.835 um) and stay beside their squares in both island orders, so each ratio is made between neighbours, and the dummies take the square's width. In the mirror row each 10/2 diode sits between the two 10/2 fingers of its output, so every 1:2 mirror is common-centroid on its own. The level-shift resistor stands upright beside the mirror row and has no dummies, because its value is matched to nothing. The kit's generator cannot draw a finger width that is an odd multiple of 5 nm (1.835 um and the sine pair's 11.955 um), so the script draws such a device 5 nm narrower and paints the missing strip of channel and poly on the side away from the gate contact. Without the strip the extracted delta sat 0.06% below the schematic's. The bias bank keeps its point-symmetric pattern over 32 columns, ten rows for 303 units with 17 dummies, under four rows of 76 cascode units. The one unit left over from each odd group takes a slot next to the array's centre, paired through it with another group's leftover, so every group's centroid lies within 0.07 unit pitch of the centre. At tt the extracted shapers give the schematic's alpha/gamma, beta and delta within 0.002% and phi within 1.2e-5 (shaper_dc, commit 407973c, extracted layout against schematic).

## Model tables from a DC sweep

The model bench first read its static tables from a DC sweep over the 1024 states of code and octant. As the DC-sweep note above found for the DAC, nearly every point needed gmin stepping (170 of the first 171 points at tt), so the sweep would have taken about 25 minutes. The same held with a larger iteration limit, a shunt conductance, half steps, KLU and the logic levels applied without the kit buffers. The bench now holds each state for one clock in the order tw = 2^14 visits them and reads the outputs 2 ns before the next edge. With a 20 ns maximum step the settled outputs move by less than 30 uV against a 2 ns step, and the run takes about 2 CPU minutes at tt.

## Model residue with one share an output

The first model left one share of each output step at mid-interval, fitted for each output from the tw = 2^17 step run. It gave 52.4 dBc at fclk/64 against 49.0 dBc from the transistors (model bench, tt, extracted core), 3.4 dB above them against the 3 dB of model_agreement. Its error came in blocks of one octant, about 1.3 mV where the sine shaper fed the sine output. Two things were missing. At an octant entry the combiner swaps at once, so the shapers settle from the previous code under the new routing while the loads settle from the previous output. And the squarer's followers settle about twice as slowly as the pair. The model now has a share for each shaper under the present routing and one for the loads (0.088, 0.179 and 0.051 at tt, fitted at 8-code steps), and gives 50.5 dBc at fclk/64, 1.5 dB above the transistors. A fit with one shaper share and one load share, checked on the same records, left the model at 52.0 dBc.

## Two-density squarer

A squarer at one density follows the curvature of the lvt law at V_r, while the sine pair and the reference follow its slope, so delta drifted by 8.7% over the corners. The cosine shaper now samples the law at two densities. Followers A2 and B2 repeat A and B at a quarter of the W/L and about the same I_r, so they run at twice the overdrive, and their squares enter the output with the opposite sign (into c_p, with their copies taken out of the c_n side). The V_r^2 terms cancel, c_p - c_n keeps 3/2 of the main square term, and the curvature is weighed near 2/3 of V_r, which tracks the pair's slope when V_r is close to the pair's overdrive.

- I_r is 7 units. With 5 units delta spread 2.4% (-4.8, -6.3 and -3.9% at tt, slow_cold and fast_hot) but square B kept 0.049 V at code 127 at tt and 0.023 V at slow_cold, and its moderate inversion moved phi by 0.017 over the corners. With 8 units the spread was 3.1%. (shaper_dc and an operating-point probe, schematic, each run at the three corners.)
- The main devices are 7.34/4 and the dense 1.835/4, which centres delta between the corners.
- The dense sinks are 5% wider than the main sinks. The dense pair's I_r then exceeds the main pair's by 5%, whose four replica currents add about 3% to gamma I0 and centre alpha/gamma.
- The copies are half the width of their squares, and the two complement mirrors give two. This halved the copy current that the feeds must carry, and it narrowed the alpha/gamma spread over the corners from 2.5% to 0.7% (shaper_dc, schematic, both with the c_n level shift below).
- The main squares, the dense copy mirror's output and the bank's c_n constant meet at i_cos6, which drains into c_n through a 1/48 res_high_po (about 18 kohm). The constant then keeps the dense mirror's output saturated with 7 units rather than 19, which saves four times the difference across both shapers' constants and the sine side's sum trims (30 uA at tt).
- The squarer adds a linear term of its own, worth about -0.019 of phi at tt, so R_phi is 16 string units in parallel (the string's phi is 0.031) rather than 41.
- Each follower has a Miller capacitor, 8 x 8 um on the main pair and 6.5 x 6.5 um on the dense pair. With 6.5 x 6.5 um on the main pair, loop B at code 127 kept 36.9 degrees at fast_hot. With 4 x 4 um on the dense pair the cosine's largest step residue rose from 2.6e-3 to 1.0e-2 of I0 at tt and the dense loops fell to 46 degrees (stability and shaper_step, schematic).

On the schematic (commit e6604d0) the fitted parameters at tt, slow_cold and fast_hot are delta -0.88, -2.51 and -0.32% (a spread of 2.2% against 8.7%), alpha/gamma +0.41, -0.24 and +0.83%, beta -0.48, -0.61 and -0.28%, and phi error +0.0049, +0.0136 and -0.0043 (shaper_dc). The worst loop margin is 56.5 degrees, loop B at code 127 at fast_hot (stability). Square B keeps 0.078, 0.045 and 0.116 V at code 127 (shaper_headroom), so the headroom row is further from its 0.1 V than with one density (0.061 V at slow_cold). The whole circuit gives 49.47, 46.60 and 51.26 dBc on the schematic and 47.02, 44.36 and 48.65 dBc with the drawn core extracted (whole, commit e6604d0), against 48.96, 43.49 and 42.11 dBc for the single-density core. The core's settled transfer reaches 63.9, 60.6 and 54.9 dBc (core_static, extracted).

The drawn core costs about 2.4 dB at every corner, where the single-density core cost 0.1 dB at tt. With the cosine cell simulated from its schematic and the rest extracted, the whole circuit gave 49.13 dBc at tt, and with the sine cell from its schematic 46.82 dBc but a settled transfer 3 dB better (whole, tt, read 2 ns before each clock edge). The cosine cell's loss is in its dynamics. It is not the 10 to 14 fF of coupling between neighbouring follower drains, because removing those capacitors from the extracted netlist gave 47.14 dBc against 47.02.

Two ideas did not help. A resistor in series with the gates of square B and its copy, meant to delay square B as follower A's loop delays square A, cost 2.6 dB at 25 kohm and 3.9 dB at 50 kohm (whole, tt, schematic). Square devices of 2.5/5.66 in the dense pair, four times the area, moved the alpha/gamma mismatch only from 0.84% to 0.78% per sigma and widened its spread over the corners (shaper_dc, schematic, 30 samples at tt).

## Dense follower headroom at 1.62 V

The sine SFDR falls to 28.53 dBc with typical devices at 1.62 V and 85 C, 31.21 dBc with slow devices and 25.23 dBc with fast devices, each with its corner's R and C, and to 33.45 dBc with typical devices at 1.62 V and 27 C (whole, extracted core, circuit of commit fa404a6, fifth harmonic in every case). The row sine_sfdr_low_supply_hot now holds the 85 C cases. Our earlier crossing runs paired 1.62 V only with cold devices or with fast, hot ones, so we read the fault as one of fast, hot devices or low resistors. It is a fault of a warm die at low supply with any devices, and it reaches up the supply: typical devices at 1.7 V and 85 C give 36.18 dBc (fifth harmonic) and fast devices with low R and C at 1.8 V and 85 C give 39.33 dBc (third harmonic; whole, extracted core, commit 91e7546, `signoff sim signoff/rebquad.toml whole --corner tt --at vdd=1.7 --at dvdd=1.7 --at temp=85` and `--corner fast_hot --at vdd=1.8 --at dvdd=1.8`). Both supplies fall short of the rail that the budget below needs.

Cause. Follower A2's replica gates on tri and runs at twice the main overdrive, so at code 127 its source must reach V(ref_c) + V_X + |Vth| + 2 V_r. With typical devices that is 1.583 V at 1.8 V and 27 C and about 1.62 V at 85 C, where tri rises with the reference current faster than |Vth| falls. The bank rail sits about 20 mV under avdd, and A2's feed needs about 0.2 V at its full current (operating point at code 127, schematic). At 1.62 V the feed cannot lift i_cos4 past about 1.50 V, so A2's shunt is cut off, its gate 0.40 V below threshold at 85 C with typical devices (shaper_headroom, `signoff sim benches/design.toml shaper_headroom --at vdd=1.62 --at temp=85`, schematic). The cosine shaper then no longer meets the sine shaper at pi/4, so the output steps at every octant boundary. The settled transfer shows it without dynamics (core_static, schematic, 30.35 dBc at tt, 1.62 V, 85 C).

Headroom budget at code 127, 1.62 V and 85 C, from the netlists:

| Term | tt | ff, low R and C |
|---|---|---|
| V(ref_c) | 0.28 V | 0.31 V |
| V_X at code 127 | 0.29 V | 0.32 V |
| Replica A2's Vsg, abs(Vth) + 2 V_r | 1.05 V | 1.05 V |
| Source of A2 | 1.62 V | 1.67 V |
| Feed at full current | 0.2 V | 0.2 V |
| Rail needed | 1.82 V | 1.87 V |

Every term but V(ref_c) is set by the dual-shaper fit or by the tracking of the two densities. V(ref_c) can fall only as far as the saturation of replica B (drain at its shunt's gate, 0.41 to 0.59 V) and of copy A (drain at the copy mirror's diode, 0.59 to 0.69 V) allows, and at the fast corners these keep 0.14 and 0.05 V. So the budget does not close with fast devices, and with typical devices it closes only with ref_c lowered and the low-side levels lowered with it. A lower dense overdrive keeps the tracking only with a wider dense pair and more main current, by our estimate about 1.25 times the follower current for 1.5 V_r rather than 2 V_r, and the enabled power is 579.7 uW against 600 uW.

The attempts, all on top of the circuit of commit fa404a6, are listed below. None was kept.

- R_bot of two units in parallel (ref_c 0.122 V at tt), copy mirrors of nfet_01v8_lvt 10/2 and A2's feed without its cascode. The settled transfer at 1.62 V and 85 C reached 54.5, 55.6 and 45.3 dBc with typical, slow and fast devices, but fell to 53.5 dBc at tt and 46.8 dBc at fast_hot, against 64.5 dBc at tt before (core_static, schematic). Replicas A and B and copies A and B left saturation at code 0 at the fast corners (-0.03 to +0.02 V, shaper_headroom), A2's shunt at code 127 still carried only 10 nA at tt, 1.62 V, 85 C, and the uncascoded feed's capacitance on i_cos4 took loop A2 down to 39 degrees (stability, schematic).
- The same with main shunts of 40/0.5, copy mirrors of lvt 20/1 into 40/1, A2's feed at 48 units with its cascode, a bank header of 200 um, squarer widths of 7.9 and 1.975 um to recentre delta and R_phi of 28 units to recentre phi. The whole circuit gave 46.17, 43.81 and 46.80 dBc at tt, slow_cold and fast_hot, and 42.63, 42.10 and 38.64 dBc at 1.62 V and 85 C, at 589.5 uW (whole, schematic). Single-factor runs at tt (whole, schematic) cost 0.6 dB for main shunts of 20/0.5 and 1.9 dB for 40/0.5, which slow the main loops, and 1.2 dB for the extra A2 feed.
- R_bot of two units in parallel, main shunts of 20/0.5, lvt copy mirrors of 20/1 into 40/1, the feeds and header as built, widths of 7.9 and 1.975 um and R_phi of 24 units. On the schematic this gave 48.40 and 45.23 dBc at tt and slow_cold (50.23 at fast_hot with the 200 um header, which moved tt by 0.02 dB) and 45.63, 44.17 and 39.28 dBc at 1.62 V and 85 C, with A2's shunt still at 39 nA at code 127 with typical devices. With the core drawn and extracted it gave 45.11, 43.07 and 47.06 dBc and 44.02, 41.81 and 38.92 dBc, and 1.0095% of clipping at slow_cold against the row's 1%. Single-factor runs put the clipping on the lvt copy mirrors (0.587% to 0.720% at slow_cold, schematic), and regular 20/1 mirrors instead put copies A and B 45 mV into triode at fast_hot and gave 41.06 dBc at tt, 1.62 V, 85 C (schematic).

The third attempt met the row with typical and slow devices, but it broke the clipping row, which the circuit meets today, and left 0.1 dB on the 45 dBc row at tt, so the row stays open with the figures of the circuit as built. Lowering the whole operating point (every W/L of the reference, DAC and shapers scaled up) takes the overdrives and V_X down together and could close the budget, at some cost in square-law accuracy at slow_cold, but it changes every block and was not tried.

The crossing runs also give a wake_peak_ratio of 1.55 at ff, 85 C, 1.98 V with high R and C, against 1.17 with one density (make crossings, schematic, commit e6604d0). Its cause has not been traced, and it is listed too.

## Bias bank ratio at slow_cold

The bank's units keep only about 45 mV of saturation margin at slow_cold, and the tail's cascodes drain at the sine pair's source, near 1.1 V, while the c_p constant drains at about 0.3 V. The tail's unit then carries 1.2% less than a c_p unit at slow_cold, 0.47% at tt and 0.12% at fast_hot (shaper_dc with device currents, schematic, on the first two-density cut, commit 8b7e6df). That is about 1.1% of the alpha/gamma spread of the first two-density cut. A cascode drop of 18 kohm rather than 14.3 kohm cut it only to 0.94% and takes headroom from follower A2's feed. Tail cascodes of 8/2 made it worse (4.0% at slow_cold), because their higher Vsg pushed the tail's units closer to triode.

## Power

The branches at tt, en high at code 64, read by device name (power_branches design bench, schematic):

| Branch | Single-density core (a6e91cd), uA | Two-density core (e6604d0), uA |
|---|---|---|
| Reference loop and start-up sense | 20.42 | 20.42 |
| DAC input mirror (ib_dac) | 10.03 | 10.03 |
| DAC array into the string | 102.73 | 102.73 |
| Bank diode (ib_core) | 10.08 | 10.08 |
| Sine tail | 31.51 | 31.50 |
| Sine sum trims | 11.42 | 8.88 |
| c_p constant | 43.09 | 34.86 |
| c_n constant | | 4.44 |
| I_r into the replica sink | 3.16 | 4.43 |
| Follower feeds A and B | 69.31 | 53.55 |
| Follower feeds A2 and B2 | | 39.95 |
| Total (avdd) | 301.76 | 320.87 |

The whole bench at fclk/64 reads 579.7 uW at tt with the drawn core extracted (commit e6604d0). The first two-density cut drew 367.8 uA (662 uW, whole, schematic). The current came from three places: the c_n level shift (7 units instead of 19 for the constant, about 30 uA across both shapers' sums), half-width copies into 1:2 mirrors (about 11 uA of feed) and feeds sized to the shunts' least current, about 7 uA on the main pair and 3 uA on the dense pair at tt (code 127 for A and A2, code 0 for B and B2).

## DAC string of two units

The plan's other lever was R_tri of two string units, which halves the array current at the same V_X. We built it (R_phi as 41 branches of two units, R_bot two units, half-LSB units of 0.5/12 at 0.2 uA mirrored from 50 input units), and V_X, V(ref_c) and phi stayed within 0.1% at the three corners (dac_step and dac_pair), with the DAC's mismatch at 0.222% per sigma (bias_ratio, 30 samples). It saved 51 uA at tt. But the triangle's time constant doubled from 3.6 to 7.3 ns, and the sine SFDR of the single-density core at tt fell from 48.96 to 44.27 dBc (whole, extracted core). A capacitor across the one-unit R_tri gave the same loss at the same time constant, about 1.3 dB for every ns, so the plan's 6 ns bound on tau leaves only 45.8 dBc. The larger R_bot also doubled the ripple of V(ref_c) at the mid-interval instants, to 2.3% peak to peak at fast_hot, where ref_start then had no figure, and clipping at slow_cold rose from 0.954% to 1.048%. A feed-forward of charge from the switch drivers into tri brought tau back to 3.5 ns but reached only 45.5 dBc. R_tri stays one unit.

## Followers' wake kicked ref_c

At slow_cold the bank's 371 cascode gates on ib_core and its mirror gates on bank_g slewed for about 1.5 us after en, and the sink line i_cos1 (five 24/6 gates) charged from I_r alone for another 0.75 us. The followers' sources then rose from avss to 1.1 to 1.4 V near 2.7 us after en, and the gates of A's square and copy, B's replica, A2's square and copy and B2's replica sit on ref_c, whose only path to ground is R_bot. Their gate current moved V(ref_c) by up to 8% at that time, and ref_start read 2.19 us on the schematic and 2.06 us with the drawn core extracted (whole, slow_cold). The reference's timed boost now drives ib_core as well as ib_dac, at about three times each line's current (1.875 us, schematic), and the sinks are 16/4 rather than 24/6 (1.56 us, schematic). The 16/4 sinks cost 0.06% of alpha/gamma mismatch per sigma (shaper_dc, schematic, 30 samples at tt).

## Clipping figure read the squarer's curvature

The first clipping figure fitted a sine to the crest shaper's samples 25 degrees or more from each crest. The crest is drawn by the cosine squarer, whose law is a quadratic in the folded phase, so the squarer's delta and phi errors read as compression: +0.86% on ideal records with slow_cold's shaper errors and -1.88% with fast_hot's, while a real 2% clip read 0.16% with fast_hot's. clip_pct now fits that quadratic, with the output's offset and the sign of each crest, to the crest shaper's samples from 15 degrees out, taken in pairs about each crest so that the outputs' settling lag cancels, and reads each crest against the law at the crest's own x. From 25 degrees the extrapolation multiplied the law's code-to-code errors up to 69 times and read 4.55% on the same record. On the single-density core at slow_cold (whole, extracted, commit 84e4039) it read 0.961% against 0.954% before, and nearly all of it was the crest sample still settling at mid-interval, because the same record read 2 ns before each clock edge gives 0.12%.

## Step residue and the model's shares at large steps

The step residue row was first put down to the triangle's own settling. shaper_step now runs steps of 16, 32 and 64 codes each way, as tw = 2^18 to 2^20 make them, and prints for every step the residue 31 ns after the code edge of both outputs and both shapers' sum currents (over I0), and in mV of tri against ref_s, of the sine pair's common source, of the copy mirror's gate and of each follower's drain and source. On the single-density core (commit f6219bf, extracted, schematic in parentheses) the largest residues at 31 ns, in 1e-3 of I0, were:

| Corner | Step | Sine | Cosine | Sine shaper's sum | Cosine shaper's sum |
|---|---|---|---|---|---|
| tt | 16 codes | 2.18 (3.88) | 0.51 (1.26) | 6.22 (6.92) | 0.65 (0.47) |
| tt | 64 codes | 6.18 (6.18) | 1.44 (3.34) | 17.08 (22.39) | 2.89 (0.60) |
| slow_cold | 16 codes | 1.56 (2.36) | 1.20 (1.32) | 3.99 (4.69) | 1.54 (0.49) |
| slow_cold | 64 codes | 4.44 (5.65) | 7.28 (5.84) | 9.41 (14.63) | 6.93 (2.53) |
| fast_hot | 16 codes | 1.55 (1.69) | 0.71 (2.01) | 7.90 (8.56) | 0.72 (0.40) |
| fast_hot | 64 codes | 5.67 (4.76) | 2.47 (6.25) | 23.06 (28.26) | 0.48 (0.26) |

- The triangle is not the limit. tri against ref_s keeps 0.3% to 0.6% of a 16-code step at 31 ns at tt.
- The sine sets the row through its own pair's common source. That node carries about 4 pF of the pair's gate-source capacitance and relaxes through the pair's transconductance with about 14 ns at tt and fast_hot, so the sum of s_p and s_n is still 4.8e-3 of I0 from its settled value 31 ns after the 112 to 127 step at tt. Near code 127 the pair is unbalanced and passes about 0.4 of that to the sine.
- The cosine is slower. Square A sees tri only once follower A's loop has moved its source, while square B has tri on its own gate, so the two linear terms do not cancel until follower A catches up (square A's gate-source voltage reaches half its step 10.5 to 13.5 ns after the edge, square B's 5 to 6 ns). The copy mirror adds its own lag on c_p.
- The followers do not slew at 64-code steps. Follower A's drain moves by 20 to 35 mV and falls at no more than 3 to 5 mV/ns, and square A's half-time grows only from 11.3 to 12.2 ns at tt between the 16 and the 64-code step.

The model now fits its shares on runs of 8, 16, 32 and 64-code steps (tw = 2^17 to 2^20) and takes the shares at each edge's code step, linear between the fitted sizes. On the single-density core the shares barely moved with the step (sine shaper 0.089 to 0.093, cosine shaper 0.183 to 0.223 and loads 0.050 to 0.044 at tt), and the model tracked the whole circuit at tw = 2^19 within 0.9 dB at every corner. A model with the 8-code shares alone already falls about 11 dB an octave, so the fall from 49.0 to 38.1 dBc between 2^18 and 2^19 is what settling with these shares gives in the folded shaper, not slewing. With the two-density core the whole circuit at tw = 2^19 gives 36.3, 34.7 and 38.4 dBc at tt, slow_cold and fast_hot (`signoff sim signoff/rebquad.toml whole --at tw=524288 --samples 0`, extracted core, commit e6604d0), against 38.1, 35.1 and 42.5 dBc for the single-density core, so the 40 dBc aim at 2^19 is missed. The sine pair's common source sets the sine's share, and follower A's loop and the copy mirrors the cosine's.

## Mismatch of the two-density squarer and of the DAC

The sign-off run of commit 0d6ef43 (extracted core, 30 fixed-seed samples at tt) missed two mismatch rows that the single-density core had met: the sine SFDR over the mismatch run fell to 37.76 dBc in sample 23 (fifth harmonic), against 38 dBc, and the DAC's array against its input mirror read 0.339% per sigma, against the project's 0.25%. Sample 23 is also the worst of `make yield` at slow_cold (35.79 dBc) and at fast_hot (41.00 dBc).

The sine SFDR over mismatch follows alpha/gamma, the cosine's amplitude against the sine's, which moves the gain from octant to octant. Every attempt below changed one group of devices, and the kit's draws stay with each device, so the other devices kept their values from run to run (shaper_dc, schematic, 30 samples at tt; alpha/gamma sigma, then delta sigma):

| Attempt | alpha/gamma | delta |
|---|---|---|
| As built | 0.921% | 1.205% |
| Follower sinks 8/8 (dense 8.4/8), the same area at twice the overdrive | 0.916% | 1.190% |
| Complement mirrors 20/4 into 40/4, four times the area | 0.785% | 1.101% |
| Complement mirrors 5/4 into 10/4, the same area at twice the overdrive | 0.773% | 1.269% |
| Main followers' replica, square and copy 14.68/8 and 7.34/8, four times the area | 0.798% | 1.183% |
| Bank units of the tail, sum trims and both cosine constants 6/8, four times the area | 0.971% | 1.320% |

From these, the complement mirrors give about 0.56% of the alpha/gamma sigma and the main followers about 0.53%, and the rest (the dense followers, the sinks, the bank) about 0.51%; the bank's units give little. The dense followers at four times the area moved the first two-density cut from 0.84% to 0.78% (two-density squarer above). With the mirrors and both pairs of followers at four times the area the estimate is near 0.5%, still twice the 0.25% row, and each costs speed. The mirrors of 20/4 into 40/4 kept the fitted parameters (alpha/gamma +0.27%, delta +0.18% at tt), but the whole circuit fell from 49.47 to 40.61 dBc at tt (whole, schematic, commit b030d68 with the mirrors changed), so that loss is in the mirror's settling, with four times the gate capacitance on its gate line (the mirror's own time constant was not measured). The mirrors of 5/4 into 10/4 cut the sigma as far, but moved alpha/gamma to +1.78% and delta to -2.63% at tt (their diode, at twice the overdrive, raises the copies' drain level, which we take to be the cause; it was not read), and the whole circuit gave 44.05, 43.65 and 44.14 dBc at tt, slow_cold and fast_hot before any re-trim (same runs). Larger squarer devices slowed the follower loops before (larger squarer devices destabilise the followers, above). None of these is built, and the sine_sfdr_mismatch row stands in signoff/pending with 37.76 dBc. The mirrors at a higher overdrive, with the copies re-trimmed for their drain level, are the step still to try.

The DAC's ratio error is set by the 25 input units against the 257 half-LSB units of the array, so the input mirror carries most of it. Units of 1/12 gave 0.231% per sigma and units of 1/16 0.176% (bias_ratio, 30 samples at tt), but the array's gate line then woke slower, and ref_start at slow_cold rose from 1.625 us to 3.06 and 4.56 us (whole, slow_cold, extracted core), against 2 us. Units of 1/10 had given 2.31 us (bias path mismatch, above). Doubling the input units at the same unit current would cut the sigma to about 0.25% at 10 uA more from the reference. The row stands in signoff/pending with 0.339%. In the same sign-off run the reference's ratio read 0.332% and the whole path 0.459%, against 0.33% and 0.42% when these devices were sized (bias path mismatch, above); a sigma over 30 samples moves by about 13% of itself from one draw to another.

## Logic bench width warning

The model's code step was taken as the difference of two 7-bit codes and assigned to an int, which Verilator reported as WIDTHEXPAND and stopped on, so the logic row and the fault case that reads the logic bench failed in the sign-off run of commit 0d6ef43. The step is now formed from the two codes cast to int, then its magnitude.
