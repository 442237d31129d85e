rebquad start-up with en held high while avdd ramps from 0 V, and after a dip to 0.6 V

.param tramp=10u
.param tdip=25u
.param vdip=0.6

.include $ROOT/spice/rebquad.spice
.include $ROOT/benches/rebquad_next_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* avdd and the logic's supply ramp together in 10 us, settle, then fall to 0.6 V in 5 us, stay
* there for 1 us and return in 1 us. Faster falls stall the simulator at tt and slow_cold.
vavdd avdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+5u} {vdip} {tdip+6u} {vdip} {tdip+7u} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd} {tdip} {dvdd} {tdip+5u} {vdip} {tdip+6u} {vdip} {tdip+7u} {dvdd})
* The front end's input stage has its own supply.
vfront front 0 {vdd}

* CONTROL
* en is tied high and every logic output low, each through a kit buffer on the ramping supply.
rhigh high_pad dvdd 1k
rlow low_pad 0 1k
xen high_pad 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_4
xneg_cos low_pad 0 0 dvdd dvdd neg_cos sky130_fd_sc_hd__buf_2
xneg_sin low_pad 0 0 dvdd dvdd neg_sin sky130_fd_sc_hd__buf_2
xsel low_pad 0 0 dvdd dvdd sel sky130_fd_sc_hd__buf_2
xd6 low_pad 0 0 dvdd dvdd d6 sky130_fd_sc_hd__buf_2
xd5 low_pad 0 0 dvdd dvdd d5 sky130_fd_sc_hd__buf_2
xd4 low_pad 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_2
xd3 low_pad 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_2
xd2 low_pad 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_2
xd1 low_pad 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_2
xd0 low_pad 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut avdd 0 en d0 d1 d2 d3 d4 d5 d6 sel neg_sin neg_cos sin_p sin_n cos_p cos_n rebquad

* NEXT-STAGE INPUTS
xnext_sin front 0 sin_p sin_n rebquad_next_stage
xnext_cos front 0 cos_p cos_n rebquad_next_stage

.control
set num_threads=1
option method=gear
* The operating point with every supply at 0 V fails at slow_cold on the diodes of the
* diffusion resistors, so every node gets 1 Tohm to ground.
option rshunt=1e12
save v(xdut.ref_c) v(avdd)
tran 5n 40u 0 20n

* START AFTER THE RAMP
* The bias level is V(ref_c), which the held code leaves static once the string is running.
meas tran ramp_level avg v(xdut.ref_c) from=23u to=25u
let ramp_error = abs(v(xdut.ref_c) - ramp_level) - 0.01 * ramp_level
meas tran ramp_settled when ramp_error=0 fall=last from=1u to=24.9u
* A level already within 1% when the ramp ends counts as no delay.
let ref_start_us = max(0, (ramp_settled - 10e-6) * 1e6)
* A loop resting at zero current leaves no level to settle to, so it counts as never started.
if ramp_level < 0.1
  let ref_start_us = 1000
end
echo "ref_start_us = $&ref_start_us"

* START AFTER THE DIP
meas tran dip_level avg v(xdut.ref_c) from=38u to=40u
let dip_error = abs(v(xdut.ref_c) - dip_level) - 0.01 * dip_level
meas tran dip_settled when dip_error=0 fall=last from=26u to=39.9u
let dip_start_us = max(0, (dip_settled - 32e-6) * 1e6)
if dip_level < 0.1
  let dip_start_us = 1000
end
echo "dip_start_us = $&dip_start_us"

let level_change_pct = 100 * (dip_level / ramp_level - 1)
echo "level_change_pct = $&level_change_pct"
.endc

.end
