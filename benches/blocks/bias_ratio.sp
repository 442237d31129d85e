rebquad reference and DAC: current ratios that set V_X / V_BS, at the operating point

* SUPPLIES
vdd avdd 0 {vdd}

* ENABLE AND CODE 127 THROUGH KIT INVERTERS
vin ina 0 0
xinv ina 0 0 avdd avdd en sky130_fd_sc_hd__inv_2
vcd nd 0 0
xi0 nd 0 0 avdd avdd d0 sky130_fd_sc_hd__inv_2
xi1 nd 0 0 avdd avdd d1 sky130_fd_sc_hd__inv_2
xi2 nd 0 0 avdd avdd d2 sky130_fd_sc_hd__inv_2
xi3 nd 0 0 avdd avdd d3 sky130_fd_sc_hd__inv_2
xi4 nd 0 0 avdd avdd d4 sky130_fd_sc_hd__inv_2
xi5 nd 0 0 avdd avdd d5 sky130_fd_sc_hd__inv_2
xi6 nd 0 0 avdd avdd d6 sky130_fd_sc_hd__inv_2

* REFERENCE, DAC AND THE CORE'S BIAS LINE
* The DAC's input current, its own ground current (the whole string) and ib_core are read
* through zero-volt sources. ib_core ends in a diode of the bank's kind.
xref avdd 0 en ib_ref ib_core rebquad_reference
vsd ib_dac ib_ref 0
vgd dac_gnd 0 0
xdac avdd dac_gnd en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c rebquad_dac
xdc ncore ncore avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
vsc ncore ib_core 0

.control
set num_threads=1
op

* RATIO ERRORS IN V_X / V_BS
* V_X follows ib_dac times the array-to-input ratio (257/25), and V_BS the square root of
* ib_core. Only the spread over the mismatch samples is judged, so the 10 uA design value
* stands in for the nominal current.
let i_dac = i(vsd)
let i_string = i(vgd)
let i_core = i(vsc)
let dac_ratio_err_pct = 100 * (i_string / i_dac / (257 / 25) - 1)
let ref_ratio_err_pct = 100 * (i_dac / sqrt(i_core * 10e-6) - 1)
let path_ratio_err_pct = dac_ratio_err_pct + ref_ratio_err_pct
let i_core_ua = i_core * 1e6
echo "i_core_ua = $&i_core_ua"
echo "dac_ratio_err_pct = $&dac_ratio_err_pct"
echo "ref_ratio_err_pct = $&ref_ratio_err_pct"
echo "path_ratio_err_pct = $&path_ratio_err_pct"
.endc
.end
