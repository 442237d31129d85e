# rebquad

rebquad is a quadrature sine and cosine excitation source for an impedance-sensing front end on SKY130 (1.8 V devices, 1.62 to 1.98 V, -40 to 85 C, 16 MHz clock). It is a ROM-less direct digital synthesizer. A phase accumulator and an octant decoder fold the phase into [0, pi/4], a 7-bit current-steering DAC draws that folded phase as a voltage triangle on a resistor string, a PMOS differential-pair sine shaper and a PMOS squarer cosine shaper, which samples the square law at two densities so that its curvature tracks the pair over the corners, turn the triangle into the first octant of sine and cosine, and an NMOS current-switch combiner routes the four shaper currents to res_high_po loads with the right sign for each octant. Every bias current comes from one square-law reference whose resistor is of the string's type, so the ratio of triangle span to shaper overdrive rests on resistor and device ratios alone, free of mu_p, Cox and Vth. Both shapers present the same constant sum current, so a swap at an octant boundary moves no output node. The IP sleeps between bursts and wakes on en. A real-number SystemVerilog model, whose tables come from simulations of the five cells at the corner in use, runs the logic's RTL for long spectra, and doc/datasheet.md is the datasheet.

```
clk, rst_n, en, tw[23:0]
        |
 [logic: accumulator, octant decoder] --d[6:0]--> [DAC + resistor string] --tri, ref_s, ref_c--+
        |  sel, neg_sin, neg_cos                        ^ ib_dac                              |
        |                                               |                  +-----------------+------------+
        |                                      [reference] --ib_core--> [sine shaper + bias bank] --i_cos1..6--> [cosine shaper]
        |                                                                   s_p s_n  c_p (bank constant)      c_p c_n
        +------------------------------------------------------------> [octant combiner + res_high_po loads]
                                                                          sin_p sin_n cos_p cos_n --> next stage
```

## Results

The extracted column comes from the `signoff run signoff/rebquad.toml` of `.ci/run` on a clean clone of commit 774b926 (SIGNOFF OPEN), run with Debian's own python3 first on PATH and an empty HOME, held to two cores, with the shapers and the combiner simulated from their layout (Magic extraction, capacitance only, parallel fingers merged) and the reference and DAC from their schematics, at the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C), at the same three corners with both supplies at 1.62 V and 85 C for the row sine_sfdr_low_supply_hot, and over 30 fixed-seed mismatch samples at tt. signoff labels these rows "on the schematic" because the reference and the DAC are not drawn. The schematic column comes from `signoff sim signoff/rebquad.toml whole --schematic --samples 0` at the same three corners on commit b030d68; the mismatch run was not repeated on the schematic. The stability, shaper_dc and shaper_headroom benches build the shapers from their schematic cores in every run, because they open loops or read devices by name, and the extraction adds capacitance only. The sign-off run leaves spec/table.md and spec/values.csv under build/signoff/rebquad/. The two-density squarer's circuit is the same in commits e6604d0, 0d6ef43, b030d68, fa404a6, 91e7546 and 774b926, so the runs of the earlier commits named below hold for it.

| Row | Limit | Schematic (worst, where) | Extracted core (worst, where) | Status |
|---|---|---|---|---|
| Sine SFDR at fclk/64, typical | at least 45 dBc | 49.47 dBc | 47.02 dBc | met |
| Sine SFDR at tt, slow_cold and fast_hot | at least 40 dBc (every corner) | 46.60 dBc, slow_cold (51.26 at fast_hot) | 44.36 dBc, slow_cold (48.65 at fast_hot) | met; the 45 dBc aim at slow_cold is pending |
| Sine SFDR at 1.62 V and 85 C, typical, slow and fast devices with their R and C (own row) | at least 40 dBc | not run | 25.23 dBc with fast devices (28.53 typical, 31.21 slow; fifth harmonic) | missed, pending |
| Sine SFDR over the mismatch run | at least 38 dBc | not run | 37.76 dBc, sample 23 (fifth harmonic; median 44.8) | missed, pending |
| Sine SFDR over 30 samples at slow_cold and fast_hot (`make yield`, outside CI, commit 0d6ef43) | at least 40 dBc (every corner) | not run | 35.79 dBc at slow_cold (5 of 30 under 40), 41.00 at fast_hot (none under 40) | missed at slow_cold, pending |
| Sine SFDR after extraction (stretch) | at least 50 dBc | not run | 47.02 dBc, tt | missed (stretch) |
| Quadrature phase error, mismatch run | within 1.5 deg | not run | 0.0075 deg, sample 14 | met |
| Cosine to sine amplitude, mismatch run | within 2% | not run | -0.22%, sample 18 | met |
| Sine peak over its typical value | 0.6 to 1.5 | 0.793 slow_cold, 1.137 fast_hot | 0.791 slow_cold, 1.140 fast_hot | met |
| Peak compression at 1.62 V, slow and cold | at most 1% | 0.587% | 0.836% | met |
| Output peaks from 3 us after enable | within 1% | 0.0041%, slow_cold | 0.018%, slow_cold | met |
| Reference start, enable to 1% of V(ref_c) | at most 2 us | 1.625 us, slow_cold | 1.625 us, slow_cold | met |
| Reference start while avdd ramps, en high | at most 2 us | not run | 0.82 us, slow_cold (ramp bench) | met |
| Loop stability, each loop in turn (four followers, the bank's cascoded diode) | at least 45 deg | 51.3 deg, fast_hot (stability bench, schematic subcircuits) | same bench | met |
| Reference loop, peak returned gain (own row) | at most -3 dB | -4.52 dB, slow_cold (the reference is schematic in every run) | same bench | met |
| Analog power, enabled | at most 600 uW | 579.3 uW | 579.7 uW, tt | met |
| Analog current, powered down | at most 1 uA | not run | 83 nA, fast_hot (off bench) | met |
| Output common-mode step (own row) | at most 10 mV | 4.41 mV, slow_cold | 4.89 mV, fast_hot | met |
| Wake overshoot (own row) | at most 1.2 | 1.115, fast_hot | 1.013, fast_hot | met |
| DAC INL over all 128 codes (own row) | at most 0.25 LSB | 0.0009 LSB, tt (dac_step) | same bench | met |
| Shaper parameters at the corners (own rows) | alpha/gamma 0.3%, beta and delta 1%, phi 0.003 | alpha/gamma +0.59% fast_hot, delta -2.51% slow_cold, phi +0.0136 slow_cold; beta -0.61% met (shaper_dc) | same bench | missed, pending |
| Shaper mismatch, one sigma (own rows) | alpha/gamma 0.25%, beta and delta 0.4% | 1.10%, 0.75%, 1.21% (shaper_dc, 30 samples at tt) | same bench | missed, pending |
| Least overdrive of the square-law shaper devices at codes 0 and 127 (own row) | at least 0.1 V | 0.045 V, slow_cold (square B; 0.078 tt, 0.116 fast_hot) | same bench | missed, pending |
| Step residue at 31 ns (own row) | at most 1e-3 of I0 | not run | 3.60e-3, fast_hot (2.83e-3 tt, 2.43e-3 slow_cold) | missed, pending |
| Reference and DAC mismatch, one sigma (own rows) | DAC 0.25%, reference 0.25%, path 0.35% | 0.339%, 0.332%, 0.459% (bias_ratio, 30 samples at tt) | same bench | missed, pending |
| Core static transfer SFDR (core configuration) | at least 48.1 dBc | not run | 63.9 tt, 60.6 slow_cold, 54.9 fast_hot | met |
| Model SFDR less transistor SFDR, fclk/64, tt | within 3 dB | not run | +1.66 dB (model bench) | met |
| Model THD at fclk/64 (stretch) | at most 0.3% | not run | 0.88% (model) | missed (stretch) |
| Model INL over all 128 codes (own row) | at most 0.25 LSB | not run | 0.017 LSB, tt (model bench) | met |
| Model SFDR at tw = 2^14 (own row) | at least 40 dBc | not run | 64.2 dBc, tt (model) | met |
| Logic bench and reset test | no failure | not applicable | 0 failures (RTL, logic bench) | met |
| Routed logic: violations, setup and hold slack at slow and fast | 0, at least 0 ns | not applicable | 0; 26.58 and 0.60 ns slow, 29.67 and 0.19 ns fast (routed logic, flow bench) | met |
| Output noise, 977 Hz to 8 MHz (own row, estimate) | at most 500 uV rms | not run | 298 uV, fast_hot (281 at tt; noise bench) | met |

Outside CI, the whole circuit at tw = 2^19 gives 36.3, 34.7 and 38.4 dBc at tt, slow_cold and fast_hot against a 40 dBc aim (`signoff sim signoff/rebquad.toml whole --at tw=524288 --samples 0`, extracted core, commit e6604d0), and the crossing runs (`make crossings`, schematic, commit e6604d0, doc/crossings.md) give a wake_peak_ratio of 1.55 at ff, 85 C, 1.98 V with high R and C; both stand in signoff/pending.

The core configuration (`signoff run signoff/rebquad_core.toml`, SIGNOFF PASS in the same `.ci/run`) finds no DRC violation in the three drawn cells, matches each layout to its schematic (sine 32 devices and 15 ports, cosine 43 and 13, combiner 86 and 14), and extracts 8.56 pF of wiring in the sine cell, 0.63 pF in the cosine and 0.39 pF in the combiner. The cells measure 60076, 9156 and 7218 um^2. Its layout fault (a missing via in the combiner's gate cells) is caught by LVS. The main configuration holds the other three faults: the cosine follower without its Miller capacitor is caught by loop_stability at -57.9 deg, one half-LSB unit left out of DAC bit 5 by model_inl (0.345 LSB), and neg_cos decoded from octant bits 2 and 0 by the logic bench. The sign-off run reports all three caught.

![Whole circuit at tt, extracted core](doc/whole_spectrum_tt.png)

The plot above was made by benches/plot_spectrum.py from the tt run of the same sign-off run (47.02 dBc). peak_ratio divides by the typical differential sine peak of an earlier run of the whole bench (tt, extracted core): the typical differential sine peak is 252.4 mV there, and 253.0 mV in this run. The time constant of tri against ref_s is 3.9 ns at tt (same run). The dual-shaper fit gives 68.95 dBc with continuous phase and 67.90 dBc at fclk/64 with the 7-bit fold (`make budget`, from the fitted parameters in the thesis on direct digital frequency synthesis with triangular to sine shapers, section 3.3.1).

Spur margin left after the fit, split in the ratio of the first estimates (`make budget`):

| Contributor | At 45 dBc (typical) | At 38 dBc (mismatch run) |
|---|---|---|
| DAC INL at the used codes | 0.71e-3 | 1.65e-3 |
| Shaper square-law error and mismatch | 3.95e-3 | 9.22e-3 |
| Switch glitch and triangle settling | 0.56e-3 | 1.32e-3 |

The kit's res_generic_nd has no mismatch in its model, so the string's ratios are a hand estimate: about 0.13% per sigma for R_tri against the reference's R (`make budget`), which adds to the simulated 0.46% of the reference and DAC (bias_ratio, same run).

## Set-up and use

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Magic, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the flow of the logic), GNU make and a C++ compiler, Python 3 with its venv module (the apt package python3-venv on Debian), the SKY130 kit (sky130A) under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification and extracts the drawn core. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; while rows or parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Set-up, on a fresh machine:

```
make setup      # Python packages (numpy, pytest, matplotlib) into the virtual environment build/venv
make            # the logic's d_cosim library (Verilator), the core's GDS (Magic) and its extracted netlist
```

Debian's python3 is externally managed (PEP 668), so `make setup` installs the packages into a virtual environment under build/ (`python3 -m venv` needs the apt package python3-venv). The Makefile puts build/venv/bin first on PATH for every target, so the tests and signoff's post scripts and command benches all use it. To run `signoff` by hand, put build/venv/bin first on PATH yourself. `make clean` removes the environment with the rest of build/, so run `make setup` again after it, as `.ci/run` does.

Main job, the whole circuit at typical with its spectrum (figures on the terminal, spectrum in `build/whole_spectrum.png`):

```
make whole
```

Tests (the measurement code, the dual-shaper fit, the finger merge, the model's tables and the model in Icarus, the reading of the logic and flow reports, the datasheet tables), as `.ci/run` calls them:

```
make test
```

Other targets: `make budget` prints the dual-shaper fit, the split of the remaining spur margin and the hand estimate of the string's ratio errors; `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md; `make pictures` redraws the layout pictures; `make signoff` runs both configurations; `make sweep` runs the model bench at each corner and the model over 36 tuning words (outside CI, writes doc/sweep.csv and doc/sfdr_sweep.png); `make flow` runs the logic's OpenROAD flow into build/flow; `make datasheet` writes doc/datasheet.md and its plots from the last sign-off run and doc/sweep.csv (with `LOG=` the console log of the `.ci/run` that made the run, the sheet names that run's commit and verdict); `make yield` runs the whole bench over 30 fixed-seed mismatch samples at slow_cold and then at fast_hot on all cores (outside CI) and writes doc/yield.md with each corner's worst sample, the mean and sigma of the largest spur, the samples under 40 dBc and the harmonic that limits each sample. `.ci/run` builds everything from source, runs the tests, runs `signoff run` on signoff/rebquad.toml (every row of the specification, kind models, with the drawn core simulated from its extracted netlist) and signoff/rebquad_core.toml (the drawn core alone, kind analog: DRC, LVS, extraction and its static transfer), and prints `signoff/pending`.

## Blocks

| Cell | File | Function |
|---|---|---|
| rebquad_reference | spice/rebquad_reference.spice | Self-biased pfet_01v8_lvt square-law reference (K = 4, R of res_generic_nd), a start-up leg armed by level through a weak always-on pull-down, and a timed boost of about three times the current on the DAC's line and the bias bank's line; sinks ib_dac and ib_core (10 uA each at tt). The cell closes its loop around the inner subcircuit rebquad_reference_loop, which the stability bench opens |
| rebquad_dac | spice/rebquad_dac.spice | 7-bit binary lvt current-steering array of 1/8 units with half-LSB cells and one make-before-break driver subcircuit a bit; string tri, R_tri, ref_s, R_phi (16 units in parallel, which with the squarer's own linear term puts phi at the fit's 0.0122), ref_c, R_bot |
| rebquad_sine | spice/rebquad_sine.spice | lvt differential pair (tri against ref_s, 368 um^2 a device) and the core's cascoded bias bank of 287 output units, which also gives the sine outputs their sum trims, the cosine constants into c_p and i_cos6 and the cosine's I_r and four follower feeds through i_cos1 to i_cos5 (drawn). The schematic closes the bank diode around the inner subcircuit rebquad_sine_core, which the stability bench opens |
| rebquad_cosine | spice/rebquad_cosine.spice | Two-density squarer. Flipped-voltage followers A and B square (V_r + w) and (V_r - w) into the c_n side, and their half-width copies go out of c_p through a 1:2 NMOS mirror; the dense followers A2 and B2, at a quarter of the W/L and twice the overdrive, square into c_p with their copies out of the c_n side. Vth, the linear term and V_r^2 cancel, the output sum is constant, and the curvature is weighed where the sine pair's slope tracks it. The c_n side meets at i_cos6 and reaches c_n through a level-shift resistor. Miller-compensated; the cell closes the four follower loops around the inner subcircuit rebquad_cosine_core (drawn) |
| rebquad_combiner | spice/rebquad_combiner.spice | Sixteen nfet_01v8 switches in triode with make-before-break drivers, four 8.3 kohm res_high_po loads in a common-centroid row (drawn) |
| rebquad (top) | spice/rebquad.spice | Wires the five cells with estimated wire loads between them; included by the benches |
| rebquad_logic | rtl/rebquad_logic.sv | 24-bit accumulator cleared while en is low, octant fold and decode, all outputs registered on one edge |
| rebquad_model | model/rebquad_model.sv | Real-number model: the logic's RTL, the DAC table (folded phase of each code), the settled outputs of every octant and code, and the residue at mid-interval (a share of each shaper's step under the present routing and a share of the output step for the loads, each taken at the edge's code step between the fitted 8, 16, 32 and 64-code shares, and the switches' residue on entering each octant) |

The drawn core is layout/rebquad_core.tcl, one Magic script using the kit's device generators: a common-centroid sine pair with dummies in its own well, the bias bank's 303 units point-symmetric about the array's centre, the followers' replica, square and half-width copy fingers in well islands stacked A2 A B B2, the sinks interleaved with dummies, each 1:2 mirror with its diode between the two fingers of its output, the level-shift resistor, the four loads as dummy A B C D D C B A, taps on every row and guard rings. `make extract` has signoff extract it (capacitance only) and merges the parallel fingers into multi-finger devices, the form the schematic has, because the one-device-a-finger netlist made a whole run 3.5 times slower with the same figures.

![rebquad_sine](doc/layout_rebquad_sine.png) ![rebquad_cosine](doc/layout_rebquad_cosine.png) ![rebquad_combiner](doc/layout_rebquad_combiner.png)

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
| whole | benches/whole.sp, post benches/whole_post.py | Powered down, en at 1 us, tw = 2^18 (fclk/64) unless `--at tw=N`, run to 24 us with the logic in Verilator through d_cosim; the mid-interval samples of the last four periods give the sine SFDR (DC bin included), peak, phase and amplitude of cosine against sine, clipping (each crest against the crest shaper's own quadratic law in the folded phase, fitted from 15 degrees out, at 64 states a period or more) and the common-mode step of each pair; the order of the largest spur; settling of every crest from 3 us after en; the largest output while waking; V(ref_c) start-up; tau of tri against ref_s; avdd power |
| off | benches/off.sp | avdd current with en low, averaged after a transient |
| ramp | benches/ramp.sp | en held high while avdd ramps from 0 V in 10 us, then dips to 0.6 V: start of the reference after each |
| stability | benches/stability.sp | Each of the four cosine follower loops opened in turn at its shunt gate, the others closed, at codes 0 and 127, the bias bank's cascoded diode opened at the diode's gate, and the reference's positive-feedback loop opened at its mirror gate; phase margins and the worst, and the reference loop's peak gain |
| dac_step | benches/blocks/dac_step.sp | DAC INL and DNL over all 128 codes with the string |
| bias_ratio | benches/blocks/bias_ratio.sp | Operating point of the reference and DAC: the current ratios that set V_X / V_BS, for the mismatch rows |
| shaper_dc | benches/blocks/shaper_dc.sp | Both shapers' DC transfer at 16 codes, biased from the reference and driven from the DAC: fitted alpha/gamma, beta, delta and phi |
| shaper_headroom | benches/blocks/shaper_headroom.sp | Overdrive and saturation margin of every shaper device at codes 0 and 127, read by name from the shapers' schematic cores (the extraction adds capacitance only); the least overdrive of the square-law devices |
| shaper_step | benches/blocks/shaper_step.sp, post benches/shaper_step_post.py | Residue 31 ns after the code edge of the fclk/64 steps (the row) and of 16, 32 and 64-code steps each way, for both outputs, both shapers' sums, tri against ref_s, the sine pair's common source, the copy mirror and every follower's drain and source |
| core_static | benches/core_static.sp, post benches/core_static_post.py | The core's settled transfer at every code and octant (a 2^14 tuning word held 125 ns a state), its sine SFDR (core configuration) |
| model | benches/model.py (command) | At the run's corner, from the five cells: every state held one clock in the order tw = 2^14 visits them (settled outputs and the DAC's triangle), runs at tw = 2^17 to 2^20 for the residue shares of 8, 16, 32 and 64-code steps and of octant entries, the model in Icarus at fclk/64 and at tw = 2^14, and the whole bench for the comparison; sfdr_delta_db, thd_pct, inl_max_lsb, sfdr_tw14_dbc |
| logic | benches/logic.py (command) | Self-checking testbench of the model in Verilator (tw 0, 1, 2^14, 2^18, 2^23, 2^24 - 1 and 64 seeded random words, en dropped and rst_n asserted mid-burst; d, sel, the signs and the model's output sign and octant each cycle) and the reset test in Icarus (no x or z on any output after reset); failures |
| flow | benches/flow.py, flow/ (command) | The stock OpenROAD flow on sky130hd at 16 MHz, CORNERS = slow fast, then OpenSTA on the routed design with each corner's Liberty alone, 5% derate and the routed parasitics; route_violations and the four slacks |
| noise | benches/noise.sp | .noise at codes 0, 64 and 127 with each shaper selected, both outputs, integrated from 977 Hz to 8 MHz, with the loads' 4kT/R_L added through their transimpedance from an AC run (the kit's res_high_po is noiseless in .noise); the worst |
| design benches | benches/design.toml | Reference start, DAC wake, DAC powered down, shaper headroom, combiner routing, the supply current of every branch (power_branches), and the crossing corners, outside CI; the whole bench at another tuning word with `--at tw=N` |

Clock, reset, enable and the logic outputs reach the analog blocks through kit standard-cell buffers (sky130_fd_sc_hd) with real edges, the tuning word through resistors, and each output pair is loaded by a modelled next-stage input (benches/rebquad_next_stage.spice: a 0.97 pF MIM capacitor on each input and a pfet_01v8_lvt input pair on its own supply).

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints, each missed row with its worst figure. The main open points of the circuit are these:

- The sine SFDR falls below 40 dBc on a warm die over the lower part of the supply: at 1.62 V and 85 C with typical, slow and fast devices, down to 25.23 dBc with fast devices (row sine_sfdr_low_supply_hot, same sign-off run), at 1.62 V and 27 C with typical devices (33.45 dBc, whole, extracted, circuit of commit fa404a6), at 1.7 V and 85 C with typical devices (36.18 dBc) and at 1.8 V and 85 C with fast devices and low R and C (39.33 dBc; both whole, extracted, `signoff sim signoff/rebquad.toml whole` with `--at` on commit 91e7546). The two-density squarer tracks the sine pair over the corners (delta spreads 2.2% against 8.7% with one density), but its dense follower A2 holds its source at V(ref_c) + V_X + abs(Vth) + 2 V_r, about 1.62 V at code 127 with typical devices at 85 C, and on a warm die at the low end of the supply its feed has no room left, so its shunt is cut off, with any devices. At 1.62 V the row holds only with a cold die and typical devices, or cold slow devices with high R and C (the slow_cold corner). Lowering ref_c with lvt copy mirrors met the row with typical and slow devices but broke the clipping row, and a lower dense overdrive does not fit the power row, so both cases stand in signoff/pending (design notes, dense follower headroom at 1.62 V).
- The drawn core costs 2.2 to 2.6 dB of sine SFDR against its schematic, most of it in the cosine cell's dynamics, so slow_cold reads 44.4 dBc against the 45 dBc aim, and tt stays under the 50 dBc stretch row.
- The shaper parameters still move with the corner (delta -2.5% and phi +0.014 at slow_cold), and square B keeps only 0.045 V of overdrive at code 127 at slow_cold.
- The shaper's mismatch is two to four times its budget a sigma (alpha/gamma 1.10%, delta 1.21%), so the sine SFDR over the mismatch run reaches 37.76 dBc in its worst sample against 38 dBc, and `make yield` puts 5 of 30 samples under 40 dBc at slow_cold. The complement mirrors, the main followers and the rest give about equal shares; four times the area on either of the first two takes about 15% off the sigma and costs their speed.
- The DAC's array against its input mirror spreads 0.339% per sigma against 0.25%. Longer units meet it but wake the array's gate line past the 2 us start row.
- The step residue at 31 ns is about three times its row, set by the sine pair's common source and follower A's loop, and the whole circuit at tw = 2^19 gives 34.7 to 38.4 dBc.
- The stability bench builds its loops from schematic subcircuits (the cosine's core, the sine cell's core with the bank diode, the reference's loop), while the rest of the IP is simulated as in the sign-off. The bank diode is opened in a second sine core biased from a second reference, with its outputs into avss.
- The model starts settled when en rises, so its records say nothing of the wake. Above 1 MHz (tw = 2^20), where steps exceed 64 codes, its shares are held at their 64-code values.

## Run time

One whole-circuit run at tt (24 us of transient on KLU with the logic in Verilator, extracted core) takes 3.3 CPU minutes alone on the machine (199 s of user and system time for `signoff sim signoff/rebquad.toml whole --corner tt -j 1 --samples 0`, commit b030d68), against 2.6 on the single-density core (commit faf0717). With one device a finger, the extracted run took 10.3 CPU minutes on the single-density core, so `make extract` merges the fingers. The whole of `.ci/run` on a clean clone of commit 774b926, with an empty HOME and Debian's own python3 first on PATH, held to two cores (`taskset -c 0,1 bash .ci/run`), took 71.3 minutes of wall time and 133.5 CPU minutes (user and system time of the run and its children, from /usr/bin/time), within the 90 minutes and 150 CPU minutes we allow it, with nothing else running on the machine; the main configuration's spec check took 61 minutes of it (3656 s) and its three faults 5.7 (341 s). The same run of commit 91e7546, whose circuit and benches are those of commit 774b926 and which gave the same figures, took 173.1 minutes and 324.7 CPU minutes held to two cores on another machine of the same kind (spec check 8969 s), 2.4 times the CPU time for the same work; on a machine that slow the run exceeds both our limits and CI's 120 minutes. On the single-density core the same run took 70.7 minutes and 134 CPU minutes held to two cores, and 25.0 minutes and 127.2 CPU minutes alone on 8 cores (commits a6e91cd and faf0717); processes that share a busy machine are charged more CPU time. `make sweep`, with its set-up, took about 31 minutes of wall time on six cores (commit b030d68). The flow bench takes about 2 CPU minutes and the logic bench 0.2.

## Documents

- doc/design_review.rst: faults found in the plan, in the first cut and in the changed dual shaper, each with its fix and the row or run that covers it.
- doc/datasheet.md: the datasheet, generated by `make datasheet` from doc/datasheet_template.md, a sign-off run and doc/sweep.csv.
- doc/sweep.csv: the model's SFDR over 36 tuning words at each corner, generated by `make sweep`.
- doc/design_notes.md: design failures met so far, with cause and fix.
- doc/crossings.md: the crossing runs, generated by `make crossings`.
- doc/yield.md: the whole bench over 30 mismatch samples at slow_cold and at fast_hot, generated by `make yield`.
