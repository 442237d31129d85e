* SUPPLIES
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* ENABLE AND CODE
* The code sets each bit's level, and every level reaches the DAC through 100 ohm
* and a kit buffer, as the logic's outputs do.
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
vm_avdd vdd avdd 0
xreference avdd 0 en ib_dac ib_core rebquad_reference
xdac avdd 0 en d0 d1 d2 d3 d4 d5 d6 ib_dac tri ref_s ref_c rebquad_dac


* LOADS
* the combiner's 2/0.15 switch in triode and 8.3 kohm load on every output
vm_sp s_p sw_sp 0
xsw_sp sw_sp vdd ld_sp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_sp ld_sp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_sn s_n sw_sn 0
xsw_sn sw_sn vdd ld_sn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_sn ld_sn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_cp c_p sw_cp 0
xsw_cp sw_cp vdd ld_cp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_cp ld_cp 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
vm_cn c_n sw_cn 0
xsw_cn sw_cn vdd ld_cn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrl_cn ld_cn 0 0 sky130_fd_pr__res_high_po w=4 l=100.9
