# Design notes

Design failures met while building the first cut, with their cause and fix. Figures come from schematic runs of the named bench.

## Combiner leakage when powered down

The first combiner drew 745 nA from avdd with en low at fast_hot (combiner_tran, ff, 1.98 V, 85 C). The driver pfet_01v8 devices at L = 0.15 um leak about 52 nA per um of width there. Every pfet in the combiner now has L = 0.25 um, and the block draws 0.16 nA at fast_hot.

## Sine bias bank leakage when powered down

With every bank gate clamped to avdd, the several hundred um of lvt width in the bias bank still leaked about 200 nA at fast_hot. The bank now hangs from a pfet_01v8 header (100/0.5) that en turns off, and both shaper cells draw 9.7 nA at fast_hot (shaper_dc).

## Cosine follower loop unstable with light compensation

With 0.2 pF on each follower drain, the flipped-voltage-follower loops of the cosine shaper had a negative phase margin. A 1.2 pF MIM capacitor on each drain sets the dominant pole there, and the worst phase margin is now 32 degrees at fast_hot (cosine_loop). The slower loop leaves a cosine step residue of 6e-3 at slow_cold, which is still open.

## Sine amplitude below the square-law estimate

The lvt pair sized for beta = 1.2204 gave about 10% less sine amplitude than alpha times its tail predicts, so the octant boundaries did not meet. The tail is 49 bank units against 48 for gamma I0, fitted at tt (shaper_dc), which brings the alpha to gamma error to 0.07%. Because this is a fit at one corner, the ratio moves by -0.8% at slow_cold and +0.5% at fast_hot.

## Cosine curvature does not track over corners

delta fitted to the cosine segment is 1.068 at tt, 1.028 at slow_cold and 1.102 at fast_hot (shaper_dc, bench square-law reference). The bank sets the cosine constant exactly, but the curvature comes from the squarer devices, whose law departs from the square law differently from the reference's devices at each corner. This is open, and it is the likely cause of SFDR loss at the corners. A fix is to derive the cosine constant from the same squarer devices at a fixed tap of the string.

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
