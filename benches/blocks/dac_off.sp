rebquad reference and DAC powered down: supply current

* SUPPLIES
vdd avdd 0 {vdd}
vrx rx 0 {vdd}
vlogic vl 0 {vdd}

* EN LOW AND EVERY BIT HIGH THROUGH KIT INVERTERS
* The logic inverters sit on their own supply so that only the analog current is summed.
xinv vl 0 0 vl vl en sky130_fd_sc_hd__inv_2
xi0 0 0 0 vl vl d sky130_fd_sc_hd__inv_2

xref avdd 0 en ib_dac ib_core rebquad_reference
xdac avdd 0 en d d d d d d d ib_dac tri ref_s ref_c rebquad_dac

* RECEIVING DIODE ON IB_CORE
xdc ncore ncore rx rx sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=41.16 ps=41.16
vsc ncore ib_core 0

* SHAPER GATE LOAD TO THEIR COMMON SOURCE
xlt tri rx sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xls ref_s rx sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
op
let i_off_na = (-i(vdd) - i(vrx)) * 1e9
print i_off_na
.endc
.end
