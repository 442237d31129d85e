rebquad output noise at static codes

.include $ROOT/spice/rebquad.spice
.include $ROOT/benches/rebquad_next_stage.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The AC value only gives .noise its input source.
vavdd avdd 0 dc {vdd} ac 1
vfront front 0 {vdd}

* STATIC CODE AND SELECTION
vcode code 0 0
vselect select 0 0
vlow low 0 0
venable enable_level 0 {vdd}
bd0 d0_level 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
bd1 d1_level 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bd2 d2_level 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bd3 d3_level 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bd4 d4_level 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bd5 d5_level 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bd6 d6_level 0 v = {vdd}*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
bsel sel_level 0 v = {vdd}*v(select)
xb0 d0_level 0 0 avdd avdd d0 sky130_fd_sc_hd__buf_2
xb1 d1_level 0 0 avdd avdd d1 sky130_fd_sc_hd__buf_2
xb2 d2_level 0 0 avdd avdd d2 sky130_fd_sc_hd__buf_2
xb3 d3_level 0 0 avdd avdd d3 sky130_fd_sc_hd__buf_2
xb4 d4_level 0 0 avdd avdd d4 sky130_fd_sc_hd__buf_2
xb5 d5_level 0 0 avdd avdd d5 sky130_fd_sc_hd__buf_2
xb6 d6_level 0 0 avdd avdd d6 sky130_fd_sc_hd__buf_2
xbsel sel_level 0 0 avdd avdd sel sky130_fd_sc_hd__buf_2
xbneg_sin low 0 0 avdd avdd neg_sin sky130_fd_sc_hd__buf_2
xbneg_cos low 0 0 avdd avdd neg_cos sky130_fd_sc_hd__buf_2
xenable enable_level 0 0 avdd avdd en sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
xdut avdd 0 en d0 d1 d2 d3 d4 d5 d6 sel neg_sin neg_cos sin_p sin_n cos_p cos_n rebquad

* NEXT-STAGE INPUTS
xnext_sin front 0 sin_p sin_n rebquad_next_stage
xnext_cos front 0 cos_p cos_n rebquad_next_stage

.control
set num_threads=1

* RESULTS
* The worst cases live in the const plot, because every case destroys its noise plots
* so that the next one finds its own as noise1 (spectra) and noise2 (integrated).
setplot const
let noise_uv_sin = 0
let noise_uv_cos = 0
let spot_nv_sin = 0
let spot_nv_cos = 0
echo "code sel output noise_uv spot_nv" > noise_cases.txt

* CODES, SELECTIONS AND OUTPUTS
* An octave sweep from fclk*2^10/2^24 = 976.5625 Hz to fclk/2 puts fclk/64 = 250 kHz
* exactly on point 64.
foreach code 0 64 127
  alter vcode dc = $code
  foreach select 0 1
    alter vselect dc = $select
    foreach output sin cos
      noise v({$output}_p, {$output}_n) vavdd oct 8 976.5625 8meg
      let total_uv = 1e6*noise2.onoise_total
      let spot_nv = 1e9*noise1.onoise_spectrum[64]
      echo "$code $select $output $&total_uv $&spot_nv" >> noise_cases.txt
      setplot const
      if noise2.onoise_total*1e6 > noise_uv_$output
        let noise_uv_$output = noise2.onoise_total*1e6
        let spot_nv_$output = noise1.onoise_spectrum[64]*1e9
      end
      destroy all
    end
  end
end

* FIGURES
echo "noise_sin_uv = $&noise_uv_sin"
echo "noise_cos_uv = $&noise_uv_cos"
echo "spot_sin_nv = $&spot_nv_sin"
echo "spot_cos_nv = $&spot_nv_cos"
.endc

.end
