rebquad whole circuit at tuning word tw with the logic in Verilator

.param tclk=62.5n
.param tenable=1u
.param treset=0.5u
.param tstop=24.01u
.param tw=262144

.include $ROOT/spice/rebquad.spice
.include $ROOT/benches/rebquad_next_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* The front end's input stage has its own supply, so avdd carries the IP alone.
vfront front 0 {vdd}

* CLOCK, RESET AND ENABLE
* Each source has 1 ns edges and 100 ohm of source impedance into a kit buffer.
vclk clk_source 0 pulse(0 {dvdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk_pad 100
xclk clk_pad 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 {treset} 0 {treset+1n} {dvdd})
rreset reset_source reset_pad 100
xreset reset_pad 0 0 dvdd dvdd rst_n sky130_fd_sc_hd__buf_2
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {dvdd})
renable enable_source enable_pad 100
xenable enable_pad 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_4

* TUNING WORD
* tw = 2^18 gives fclk/64, and `--at tw=` sets another word. Each bit is tied to dvdd or 0
* through 1 kohm.
.subckt tuning_bit pin weight=1
vlevel level 0 {dvdd*(floor(tw/weight) - 2*floor(tw/(2*weight)))}
rpin level pin 1k
.ends tuning_bit
xtw0 tw0 tuning_bit weight=1
xtw1 tw1 tuning_bit weight=2
xtw2 tw2 tuning_bit weight=4
xtw3 tw3 tuning_bit weight=8
xtw4 tw4 tuning_bit weight=16
xtw5 tw5 tuning_bit weight=32
xtw6 tw6 tuning_bit weight=64
xtw7 tw7 tuning_bit weight=128
xtw8 tw8 tuning_bit weight=256
xtw9 tw9 tuning_bit weight=512
xtw10 tw10 tuning_bit weight=1024
xtw11 tw11 tuning_bit weight=2048
xtw12 tw12 tuning_bit weight=4096
xtw13 tw13 tuning_bit weight=8192
xtw14 tw14 tuning_bit weight=16384
xtw15 tw15 tuning_bit weight=32768
xtw16 tw16 tuning_bit weight=65536
xtw17 tw17 tuning_bit weight=131072
xtw18 tw18 tuning_bit weight=262144
xtw19 tw19 tuning_bit weight=524288
xtw20 tw20 tuning_bit weight=1048576
xtw21 tw21 tuning_bit weight=2097152
xtw22 tw22 tuning_bit weight=4194304
xtw23 tw23 tuning_bit weight=8388608

* LOGIC
abridge_in [tw23 tw22 tw21 tw20 tw19 tw18 tw17 tw16 tw15 tw14 tw13 tw12
+ tw11 tw10 tw9 tw8 tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 en rst_n clk]
+ [dtw23 dtw22 dtw21 dtw20 dtw19 dtw18 dtw17 dtw16 dtw15 dtw14 dtw13 dtw12
+ dtw11 dtw10 dtw9 dtw8 dtw7 dtw6 dtw5 dtw4 dtw3 dtw2 dtw1 dtw0 den drst_n dclk] bridge_in
.model bridge_in adc_bridge in_low={0.5*dvdd-0.01} in_high={0.5*dvdd+0.01} rise_delay=10p fall_delay=10p

* The first input maps to the MSB of the wrapper's input vector.
alogic [dtw23 dtw22 dtw21 dtw20 dtw19 dtw18 dtw17 dtw16 dtw15 dtw14 dtw13 dtw12
+ dtw11 dtw10 dtw9 dtw8 dtw7 dtw6 dtw5 dtw4 dtw3 dtw2 dtw1 dtw0 den drst_n dclk]
+ [dneg_cos dneg_sin dsel dd6 dd5 dd4 dd3 dd2 dd1 dd0] logic
.model logic d_cosim simulation="$ROOT/build/logic/rebquad_cosim.so"

abridge_out [dneg_cos dneg_sin dsel dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [neg_cos_q neg_sin_q sel_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=0.2n t_fall=0.2n

* Kit buffers give the logic outputs real edges and drive strength.
xneg_cos neg_cos_q 0 0 dvdd dvdd neg_cos sky130_fd_sc_hd__buf_2
xneg_sin neg_sin_q 0 0 dvdd dvdd neg_sin sky130_fd_sc_hd__buf_2
xsel sel_q 0 0 dvdd dvdd sel sky130_fd_sc_hd__buf_2
xd6 d6_q 0 0 dvdd dvdd d6 sky130_fd_sc_hd__buf_2
xd5 d5_q 0 0 dvdd dvdd d5 sky130_fd_sc_hd__buf_2
xd4 d4_q 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_2
xd3 d3_q 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_2
xd2 d2_q 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_2
xd1 d1_q 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_2
xd0 d0_q 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut avdd 0 en d0 d1 d2 d3 d4 d5 d6 sel neg_sin neg_cos sin_p sin_n cos_p cos_n rebquad

* NEXT-STAGE INPUTS
xnext_sin front 0 sin_p sin_n rebquad_next_stage
xnext_cos front 0 cos_p cos_n rebquad_next_stage

.control
set num_threads=1
save v(sin_p) v(sin_n) v(cos_p) v(cos_n) v(xdut.ref_c) v(xdut.tri) v(xdut.ref_s) v(avdd) i(vavdd)
* KLU takes about a fifth off the run time and leaves every figure within 0.01 dB,
* or 0.1 % of its limit, of the sparse solver's. A longer maximum step moved the clipping figure.
option klu
tran 1n 24.01u 0 2n
meas tran avdd_current avg i(vavdd) from=8u to=24u
meas tran avdd_voltage avg v(avdd) from=8u to=24u
let avdd_power = -avdd_current * avdd_voltage * 1e6
echo "avdd_power_uw = $&avdd_power"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata whole.dat v(sin_p) v(sin_n) v(cos_p) v(cos_n) v(xdut.ref_c) v(xdut.tri) v(xdut.ref_s)
.endc

.end
