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

The units are now 2/4. That halves the gate on the line and raises the diode's gm by about 1.4, and V(ref_c) reaches 1% at 1.38 us at tt, 1.38 us at slow_cold and 1.31 us at fast_hot (whole bench, schematic). The price is a unit current sigma near 2.8% instead of 2%, and at fast_hot the sine SFDR fell from 44.1 to 42.3 dBc, which the shorter units' lower output resistance may explain. The nominal INL over all codes stays at 0.003 LSB (dac_step, tt).

## Reference start read at the mid-interval instants

Read on the raw transient, V(ref_c) never stayed within 1% of its last point, because each DAC step kicks the string for a few nanoseconds by about 1% (whole bench, tt mismatch samples: 0.2417 V to 0.2466 V). The bias level is therefore read at the mid-interval instants, like the outputs, against its mean over the last four periods. Read that way, the tt run settles 2.06 us after en and slow_cold 3.25 us (whole bench, schematic).
