rebquad reference: output currents, start-up from enable, powered-down current

* SUPPLIES
vdd avdd 0 {vdd}
vrx rx 0 {vdd}

* ENABLE EDGE THROUGH A KIT INVERTER
vin ina 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xinv ina 0 0 avdd avdd en sky130_fd_sc_hd__inv_2

xdut avdd 0 en ib_dac ib_core rebquad_reference

* RECEIVING DIODES WITH THEIR LINE CAPACITANCE
vsd ndac ib_dac 0
xdd ndac ndac rx rx sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcd ndac 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vsc ncore ib_core 0
xdc ncore ncore rx rx sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcc ncore 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* COPY OF THE CORE LINE
vsk nk 0 0.9
xdk nk ncore rx rx sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=41.16 ps=41.16

.control
set num_threads=1
option method=gear
save en i(vdd) i(vrx) i(vsd) i(vsc) i(vsk) v(xdut.xloop.boost)

* POWERED DOWN
op
let ioff = -i(vdd) - i(vrx)
let i_off_na = ioff * 1e9
print i_off_na

* WAKE AND ENABLED CURRENTS
tran 1n 8u
let idac = i(vsd)
let icore = i(vsc)
let icopy = i(vsk)
meas tran i_core_peak max icore from=1u to=2u
meas tran i_dac avg idac from=7u to=8u
meas tran i_core avg icore from=7u to=8u
meas tran i_copy avg icopy from=7u to=8u
meas tran i_peak max idac from=1u to=2u
meas tran ton when v(en)=0.9 rise=1
let errc = abs(icore - i_core) - 0.01 * i_core
meas tran tcore when errc=0 fall=last
let errk = abs(icopy - i_copy) - 0.01 * i_copy
meas tran tcopy when errk=0 fall=last
meas tran tboost when v(xdut.xloop.boost)=0.9 fall=1
let i_dac_ua = i_dac * 1e6
let i_core_ua = i_core * 1e6
let boost_ratio = i_peak / i_dac
let core_peak_ratio = i_core_peak / i_core
let ref_start_us = (tcore - ton) * 1e6
let line_start_us = (tcopy - ton) * 1e6
let boost_ns = (tboost - ton) * 1e9
let ienable = -i(vdd)
meas tran i_ref avg ienable from=7u to=8u
let i_ref_ua = i_ref * 1e6
print i_dac_ua i_core_ua boost_ratio core_peak_ratio boost_ns ref_start_us line_start_us i_ref_ua
.endc
.end
