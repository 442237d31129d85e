# rebquad

rebquad is a quadrature sine and cosine excitation source for an impedance-sensing front end on SKY130 (1.8 V devices, 1.62 to 1.98 V, -40 to 85 C, 16 MHz clock). It is a ROM-less direct digital synthesizer. A phase accumulator and an octant decoder fold the phase into [0, pi/4], a 7-bit current-steering DAC draws that folded phase as a voltage triangle on a resistor string, a PMOS differential-pair sine shaper and a PMOS squarer cosine shaper turn the triangle into the first octant of sine and cosine, and an NMOS current-switch combiner routes the four shaper currents to res_high_po loads with the right sign for each octant. Every bias current comes from one square-law reference whose resistor is of the string's type, so the ratio of triangle span to shaper overdrive rests on resistor and device ratios alone, free of mu_p, Cox and Vth. The IP sleeps between bursts and wakes on en.

```
clk, rst_n, en, tw[23:0]
        |
 [logic: accumulator, octant decoder] --d[6:0]--> [DAC + resistor string] --tri, ref_s, ref_c--+
        |  sel, neg_sin, neg_cos                        ^ ib_dac                              |
        |                                               |                  +-----------------+------------+
        |                                      [reference] --ib_core--> [sine shaper + bias bank] --i_cos--> [cosine shaper]
        |                                                                   s_p s_n                         c_p c_n
        +------------------------------------------------------------> [octant combiner + res_high_po loads]
                                                                          sin_p sin_n cos_p cos_n --> next stage
```

## Results

All figures below come from one run of `signoff run signoff/rebquad.toml` on the schematic (hand-written netlists with junction areas and estimated wire loads, no layout drawn yet), at the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C), and over 30 fixed-seed mismatch samples at tt. The same run leaves spec/table.md under build/signoff/rebquad/.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Sine SFDR at fclk/64, typical | at least 45 dBc | 49.4 dBc | tt | met, schematic |
| Sine SFDR, every corner | at least 40 dBc | 42.3 dBc | fast_hot | met, schematic (extracted core not drawn) |
| Sine SFDR over the mismatch run | at least 38 dBc | 39.9 dBc | tt sample 24 | met, schematic |
| Sine SFDR after extraction (stretch) | at least 50 dBc | 49.4 dBc | tt | missed, schematic |
| Quadrature phase error, mismatch run | within 1.5 deg | -0.004 deg | tt sample 30 | met, schematic |
| Cosine to sine amplitude, mismatch run | within 2% | 0.26% | tt sample 30 | met, schematic |
| Sine peak over its typical value | 0.6 to 1.5 | 0.80 (1.12 at fast_hot) | slow_cold | met, schematic |
| Peak compression at 1.62 V, slow and cold | at most 1% | -0.82% | slow_cold | met, schematic |
| Output peaks from 3 us after enable | within 1% | 0.0005% | slow_cold | met, schematic |
| Reference start, enable to 1% of V(ref_c) | at most 2 us | 1.38 us | tt | met, schematic |
| Analog power, enabled | at most 600 uW | 569 uW | tt | met, schematic |
| Analog current, powered down | at most 1 uA | 71 nA | fast_hot | met, schematic |
| DAC INL over all 128 codes (own row) | at most 0.25 LSB | 0.003 LSB | tt | met, schematic |
| Cosine follower phase margins (own rows) | at least 45 deg | 32.4 deg | fast_hot | missed, schematic |
| Model agreement, model THD, logic bench, flow | | | | not built |

![Whole circuit at tt, schematic](doc/whole_spectrum_tt.png)

The plot above was made by benches/plot_spectrum.py from the tt run of that sign-off. The typical differential sine peak is 248.6 mV (whole bench, tt, schematic), the value that peak_ratio divides by. The time constant of tri against ref_s is 2.3 ns at tt and 2.2 ns at fast_hot (whole bench). The dual-shaper fit gives 68.95 dBc with continuous phase and 67.90 dBc at fclk/64 with the 7-bit fold (`make budget`, from the fitted parameters in the thesis on direct digital frequency synthesis with triangular to sine shapers, section 3.3.1).

Spur margin left after the fit, split in the ratio of the first estimates (`make budget`):

| Contributor | At 45 dBc (typical) | At 38 dBc (mismatch run) |
|---|---|---|
| DAC INL at the used codes | 0.71e-3 | 1.65e-3 |
| Shaper square-law error and mismatch | 3.95e-3 | 9.22e-3 |
| Switch glitch and triangle settling | 0.56e-3 | 1.32e-3 |

## Set-up and use

The project needs ngspice 45 with XSPICE d_cosim, Verilator, GNU make and a C++ compiler, Python 3 with pip, the SKY130 kit (sky130A) under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; while rows or parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Set-up, on a fresh machine:

```
make setup      # Python packages (numpy, pytest, matplotlib)
make logic      # builds the logic's d_cosim library with Verilator
```

Main job, the whole circuit at typical with its spectrum (figures on the terminal, spectrum in `build/whole_spectrum.png`):

```
make whole
```

Tests (the measurement code, the dual-shaper fit and the reading of the bench records), as `.ci/run` calls them:

```
make test
```

`make budget` prints the dual-shaper fit and the split of the remaining spur margin. `.ci/run` builds everything from source, runs the tests and `signoff run signoff/rebquad.toml`, and prints `signoff/pending`.

## Blocks

| Cell | File | Function |
|---|---|---|
| rebquad_reference | spice/rebquad_reference.spice | Self-biased pfet_01v8_lvt square-law reference (K = 4, R of res_generic_nd), start-up leg, timed wake boost; sinks ib_dac and ib_core (10 uA each at tt) |
| rebquad_dac | spice/rebquad_dac.spice | 7-bit binary lvt current-steering array with half-LSB cells, make-before-break switch drivers, string tri, R_tri, ref_s, R_phi, ref_c, R_bot |
| rebquad_sine | spice/rebquad_sine.spice | lvt differential pair (tri against ref_s) and the core's cascoded bias bank, which also feeds the cosine shaper through i_cos0 to i_cos3 |
| rebquad_cosine | spice/rebquad_cosine.spice | Squarer of two flipped-voltage-follower replicas, (V_r + w)^2 + (V_r - w)^2, so Vth and the linear term cancel by structure |
| rebquad_combiner | spice/rebquad_combiner.spice | Sixteen nfet_01v8 switches in triode with make-before-break drivers, four 8.3 kohm res_high_po loads |
| rebquad (top) | spice/rebquad.spice | Wires the five cells; included by the benches |
| rebquad_logic | rtl/rebquad_logic.sv | 24-bit accumulator cleared while en is low, octant fold and decode, all outputs registered on one edge |

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | Analog supply, 1.62 to 1.98 V |
| en | in | 1 runs, 0 powers down (every gate line clamped) |
| clk, rst_n, tw[23:0] | in (logic) | 16 MHz clock, asynchronous reset, tuning word (f0 = fclk tw / 2^24) |
| d[6:0], sel, neg_sin, neg_cos | logic to analog | Folded code, shaper swap, signs; registered on the clock's rising edge |
| sin_p, sin_n, cos_p, cos_n | out | Differential sine and cosine across the loads |

## Benches

| Bench | Deck | What it shows |
|---|---|---|
| whole | benches/whole.sp, post benches/whole_post.py | Powered down, en at 1 us, tw = 2^18 (fclk/64), run to 25 us with the logic in Verilator through d_cosim; 256 mid-interval samples of the last four periods give the sine SFDR (DC bin included), peak, phase and amplitude of cosine against sine, clipping; settling of every crest from 3 us after en; V(ref_c) start-up; tau of tri against ref_s; avdd power |
| off | benches/off.sp | avdd current with en low, averaged after a transient |
| dac_step | benches/blocks/dac_step.sp | DAC INL and DNL over all 128 codes with the string |
| block benches | benches/blocks/ | Reference over corners, DAC and string, shaper DC transfer and step residue, cosine follower loop, combiner routing and settling |

Clock, reset, enable and the logic outputs reach the analog blocks through kit standard-cell buffers (sky130_fd_sc_hd) with real edges, the tuning word through resistors, and each output pair is loaded by a modelled next-stage input (benches/rebquad_next_stage.spice: a 0.97 pF MIM capacitor on each input and a pfet_01v8 input pair on its own supply).

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints. The model bench (real-number SystemVerilog model and its block characterisation), the logic bench and reset test, the OpenROAD flow of the logic, the drawn and extracted core and the four planted faults are not built yet. Every row on the extracted core therefore stands open, and the schematic figures above are the best ones so far.

## Run time

One whole-circuit run at tt (25 us of transient with the logic in Verilator) took 7.5 minutes of wall time on one core, while seven other simulations ran beside it, against 3 minutes in the first estimate. The whole sign-off run took 34 minutes of wall time and 236 CPU minutes on 8 cores, and the whole of `.ci/run` on a clean clone with an empty HOME took 36 minutes (237 CPU minutes). On a 2-core machine we expect about two hours, near the CI limit.

## Documents

- doc/design_review.rst: faults found in the plan, each with its fix and the run that covers it.
- doc/design_notes.md: design failures met so far, with cause and fix.
