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

* LOAD NOISE PROBES
* The kit's res_high_po sets isnoisy=0 on both of its elements, so .noise counts nothing
* from the four loads. Their 4kT/R_L is added in power instead: an AC run injects 1 A at
* each load node in turn, and 4kT/R_L |Z|^2 to each output is integrated over the noise
* sweep. R_L is read from a lone load of the same size at 0.3 V (about the outputs' level)
* and T from a temper probe, both at the run's corner.
iload_sin_p 0 sin_p dc 0 ac 0
iload_sin_n 0 sin_n dc 0 ac 0
iload_cos_p 0 cos_p dc 0 ac 0
iload_cos_n 0 cos_n dc 0 ac 0
xload_twin twin 0 0 sky130_fd_pr__res_high_po w=4 l=100.9 $ size of the combiner's loads
vtwin twin 0 0.3
bkelvin kelvin 0 v = temper + 273.15

.control
set num_threads=1

* LOAD RESISTANCE AND TEMPERATURE
op
setplot const
let load_psd = 4 * 1.380649e-23 * op1.v(kelvin) * (-op1.vtwin#branch / 0.3)
let load_kohm = -0.3e-3 / op1.vtwin#branch
destroy all

* RESULTS
* The worst cases live in the const plot, because every case destroys its noise and AC
* plots so that the next one finds its own as noise1 (spectra), noise2 (integrated) and ac1.
let noise_uv_sin = 0
let noise_uv_cos = 0
let loads_uv_sin = 0
let loads_uv_cos = 0
let spot_nv_sin = 0
let spot_nv_cos = 0
echo "code sel output noise_uv loads_uv spot_nv" > noise_cases.txt

* CODES, SELECTIONS AND OUTPUTS
* An octave sweep from fclk*2^10/2^24 = 976.5625 Hz to fclk/2 puts fclk/64 = 250 kHz
* exactly on point 64.
foreach code 0 64 127
  alter vcode dc = $code
  foreach select 0 1
    alter vselect dc = $select

    * loads, integrated and at fclk/64
    setplot const
    let load_sin = 0
    let load_cos = 0
    let load_spot_sin = 0
    let load_spot_cos = 0
    alter @vavdd[acmag] = 0
    foreach load sin_p sin_n cos_p cos_n
      alter @iload_{$load}[acmag] = 1
      ac oct 8 976.5625 8meg
      let gain_sin = mag(v(sin_p) - v(sin_n))^2
      let gain_cos = mag(v(cos_p) - v(cos_n))^2
      let area_sin = integ(gain_sin)
      let area_cos = integ(gain_cos)
      let last = length(area_sin) - 1
      setplot const
      let load_sin = load_sin + load_psd * ac1.area_sin[ac1.last]
      let load_cos = load_cos + load_psd * ac1.area_cos[ac1.last]
      let load_spot_sin = load_spot_sin + load_psd * ac1.gain_sin[64]
      let load_spot_cos = load_spot_cos + load_psd * ac1.gain_cos[64]
      destroy all
      alter @iload_{$load}[acmag] = 0
    end
    alter @vavdd[acmag] = 1

    * devices from .noise, loads added in power
    foreach output sin cos
      noise v({$output}_p, {$output}_n) vavdd oct 8 976.5625 8meg
      setplot const
      let total_uv = 1e6*sqrt(noise2.onoise_total^2 + load_$output)
      let loads_uv = 1e6*sqrt(load_$output)
      let spot_nv = 1e9*sqrt(noise1.onoise_spectrum[64]^2 + load_spot_$output)
      echo "$code $select $output $&total_uv $&loads_uv $&spot_nv" >> noise_cases.txt
      if total_uv > noise_uv_$output
        let noise_uv_$output = total_uv
        let loads_uv_$output = loads_uv
        let spot_nv_$output = spot_nv
      end
      destroy all
    end
  end
end

* FIGURES
echo "noise_sin_uv = $&noise_uv_sin"
echo "noise_cos_uv = $&noise_uv_cos"
echo "loads_sin_uv = $&loads_uv_sin"
echo "loads_cos_uv = $&loads_uv_cos"
echo "load_kohm = $&load_kohm"
echo "spot_sin_nv = $&spot_nv_sin"
echo "spot_cos_nv = $&spot_nv_cos"
.endc

.end
