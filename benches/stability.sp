feedback loop gains of the IP, each loop opened in turn

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* The cosine cell's core comes from its schematic, also where the cell itself is simulated
* from its layout, whose flat netlist has no such subcircuit.
.include $ROOT/spice/rebquad_cosine.spice
* So do the reference's loop subcircuit and the sine cell's core.
.include $ROOT/spice/rebquad_reference.spice
.include $ROOT/spice/rebquad_sine.spice

* SUPPLIES
vdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* ENABLE AND CODE
venable enable_source 0 {vdd}
renable enable_source enable_pad 100
xenable enable_pad 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_4
vcode code 0 0
bbit0 bit0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bbit1 bit1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbit2 bit2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbit3 bit3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbit4 bit4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbit5 bit5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bbit6 bit6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rbit0 bit0 pad0 100
rbit1 bit1 pad1 100
rbit2 bit2 pad2 100
rbit3 bit3 pad3 100
rbit4 bit4 pad4 100
rbit5 bit5 pad5 100
rbit6 bit6 pad6 100
xd0 pad0 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_2
xd1 pad1 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_2
xd2 pad2 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_2
xd3 pad3 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_2
xd4 pad4 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_2
xd5 pad5 0 0 dvdd dvdd d5 sky130_fd_sc_hd__buf_2
xd6 pad6 0 0 dvdd dvdd d6 sky130_fd_sc_hd__buf_2

* BIAS AND TRIANGLE
* The reference is rebuilt from its loop subcircuit. An inductor closes its loop at DC
* between ng and the mirror gate, and a capacitor injects the test signal there.
xreference avdd 0 en ib_dac ib_core ng_reference mirror_gate rebquad_reference_loop
lbreak_r ng_reference mirror_gate 1e9
cinject_r mirror_gate inject_r 1
vinject_r inject_r 0 dc 0 ac 1
* the 12/12 mirror gate lost from ng at the break, about 2/3 of its 1.2 pF of oxide
xload_r ng_reference 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xdac avdd 0 en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c rebquad_dac
xsine avdd 0 en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 rebquad_sine

* BANK DIODE LOOP OPEN
* A second sine cell, rebuilt from its schematic core and biased from a reference of its
* own, opens the bank's cascoded diode: an inductor from bank_g to the diode's gate closes
* it at DC and a capacitor injects the test signal there. Its outputs sink into avss, which
* keeps every bank cascode saturated, and its pair sits balanced on ref_s.
xreference_bank avdd 0 en avdd ib_core_bank rebquad_reference
xsine_bank avdd 0 en ib_core_bank ref_s ref_s 0 0 0 0 0 0 0 0 0 bank_g diode_gate rebquad_sine_core
lbreak_k bank_g diode_gate 1e9
cinject_k diode_gate inject_k 1
vinject_k inject_k 0 dc 0 ac 1
* the diode's gate lost from bank_g at the break, 16 lvt units of 3/4, about 1.1 pF
xload_k bank_g 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* COSINE SHAPER WITH THE FOLLOWER LOOPS OPEN
* The cosine cell is rebuilt from its core. An inductor closes each follower loop at DC
* between the drain and the shunt gate, and a capacitor injects the test signal there.
xcosine avdd 0 en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n
+ drain_a gate_a drain_b gate_b drain_a2 gate_a2 drain_b2 gate_b2 rebquad_cosine_core
lbreak_a drain_a gate_a 1e9
cinject_a gate_a inject_a 1
vinject_a inject_a 0 dc 0 ac 1
lbreak_b drain_b gate_b 1e9
cinject_b gate_b inject_b 1
vinject_b inject_b 0 dc 0 ac 1
lbreak_a2 drain_a2 gate_a2 1e9
cinject_a2 gate_a2 inject_a2 1
vinject_a2 inject_a2 0 dc 0 ac 1
lbreak_b2 drain_b2 gate_b2 1e9
cinject_b2 gate_b2 inject_b2 1
vinject_b2 inject_b2 0 dc 0 ac 1
* the shunt gate lost from each drain at the break
xload_a drain_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xload_b drain_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xload_a2 drain_a2 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xload_b2 drain_b2 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* LOADS
* the combiner's 2/0.15 switch in triode and 8.3 kohm load on every output
xsw_sp s_p avdd ld_sp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_sp ld_sp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
xsw_sn s_n avdd ld_sn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_sn ld_sn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
xsw_cp c_p avdd ld_cp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_cp ld_cp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
xsw_cn c_n avdd ld_cn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_cn ld_cn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9

.control
set num_threads=1
save drain_a gate_a drain_b gate_b drain_a2 gate_a2 drain_b2 gate_b2 ng_reference mirror_gate bank_g diode_gate
let worst = 180

* LOOP GAIN AT BOTH ENDS OF THE TRIANGLE
* Every measure carries its code in its name, so each figure is printed once.
* Each loop is opened in turn while the other is closed: its inductor shorted and its
* injection capacitor removed.
alter lbreak_r = 1e-15
alter cinject_r = 1e-21
alter lbreak_k = 1e-15
alter cinject_k = 1e-21
foreach code 0 127
  alter vcode dc = $code
  foreach loop a b a2 b2
    foreach other a b a2 b2
      alter lbreak_$other = 1e-15
      alter cinject_$other = 1e-21
    end
    alter lbreak_$loop = 1e9
    alter cinject_$loop = 1
    ac dec 40 1k 3g
    let gain = -v(drain_$loop)/v(gate_$loop)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac loop_gain_{$loop}_db_code$code find gain_db at=1k
    meas ac ugf_{$loop}_code$code when gain_db=0
    meas ac phase_ugf_{$loop}_code$code find phase at=ugf_{$loop}_code$code
    let margin = 180 + phase_ugf_{$loop}_code$code
    let ugf_mhz = ugf_{$loop}_code$code/1e6
    echo "ugf_{$loop}_mhz_code$code = $&ugf_mhz"
    echo "phase_margin_{$loop}_deg_code$code = $&margin"
    if margin < worst
      let worst = margin
    end
  end
end
* BANK DIODE LOOP
* The bank's diode is the same at every code, so it is opened once.
foreach other a b a2 b2
  alter lbreak_$other = 1e-15
  alter cinject_$other = 1e-21
end
alter lbreak_k = 1e9
alter cinject_k = 1
ac dec 40 1k 3g
let gain = -v(bank_g)/v(diode_gate)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac loop_gain_bank_db find gain_db at=1k
meas ac ugf_bank when gain_db=0
meas ac phase_ugf_bank find phase at=ugf_bank
let margin = 180 + phase_ugf_bank
let ugf_mhz = ugf_bank/1e6
echo "ugf_bank_mhz = $&ugf_mhz"
echo "phase_margin_bank_deg = $&margin"
if margin < worst
  let worst = margin
end
alter lbreak_k = 1e-15
alter cinject_k = 1e-21

* REFERENCE LOOP
* The square-law loop is a positive-feedback loop, stable while its gain stays below unity
* at every frequency, so its figure is the peak of the returned gain.
alter lbreak_r = 1e9
alter cinject_r = 1
ac dec 40 1 3g
let gain = v(ng_reference)/v(mirror_gate)
let gain_db = db(gain)
meas ac reference_loop_gain_db find gain_db at=1k
let reference_loop_peak_db = vecmax(gain_db)
echo "reference_loop_peak_db = $&reference_loop_peak_db"
echo "phase_margin_min_deg = $&worst"
.endc
.end
