shaper DC transfer and fitted parameters

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/blocks/shaper_fixture.spice

* SHAPERS
x1 avdd 0 en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 rebquad_sine
x2 avdd 0 en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n rebquad_cosine

.control
set num_threads=1

* DEVICE PROBES
save vm_sp#branch vm_sn#branch vm_cp#branch vm_cn#branch vm_avdd#branch code tri ref_s ref_c

* TRANSFER OVER ALL CODES
dc vcode 7 127 8
let x_code = (v(code) + 0.5)/256
let v_x = mean((v(tri) - v(ref_s))/x_code)

* The fits take the folded phase from the triangle itself, so that the DAC's INL,
* which has its own row, stays out of the shaper parameters.
let x = (v(tri) - v(ref_s))/v_x
let sine_ua = (i(vm_sp) - i(vm_sn))*1e6
let cos_ua = (i(vm_cp) - i(vm_cn))*1e6
let sine_sum_ua = (i(vm_sp) + i(vm_sn))*1e6
let cos_sum_ua = (i(vm_cp) + i(vm_cn))*1e6

* COSINE FIT
* least squares of a0 + a1 x + a2 x^2, then gamma I0, delta and phi from its coefficients
let s1 = mean(x)
let s2 = mean(x^2)
let s3 = mean(x^3)
let s4 = mean(x^4)
let t0 = mean(cos_ua)
let t1 = mean(x*cos_ua)
let t2 = mean(x^2*cos_ua)
let det = s2*s4 + s1*s3*s2 + s2*s1*s3 - s2*s2*s2 - s1*s1*s4 - s3*s3
let a0 = (t0*(s2*s4 - s3*s3) - s1*(t1*s4 - s3*t2) + s2*(t1*s3 - s2*t2))/det
let a1 = ((t1*s4 - s3*t2) - t0*(s1*s4 - s3*s2) + s2*(s1*t2 - t1*s2))/det
let a2 = ((s2*t2 - t1*s3) - s1*(s1*t2 - t1*s2) + t0*(s1*s3 - s2*s2))/det
let phi = a1/(2*a2)
let gamma_i0 = a0 - a2*phi^2
let delta = sqrt(-a2/gamma_i0)
let cos_fit = gamma_i0*(1 - (delta*(x + phi))^2)

* SINE FIT
* scan of beta and of an input offset x0, with the amplitude fitted at each step. Without
* x0 the pair's offset alone would read as a beta error of several percent.
let best = 1e30
let beta = 0
let alpha_i0 = 0
let x0 = 0
let offset = -0.006
while offset < 0.0061
  let u = x + offset
  let b = 1.10
  while b < 1.35
    let f = b*u*sqrt(2 - (b*u)^2)
    let amp = mean(sine_ua*f)/mean(f^2)
    let resid = mean((sine_ua - amp*f)^2)
    if resid < best
      let best = resid
      let beta = b
      let alpha_i0 = amp
      let x0 = offset
    end
    let b = b + 0.0005
  end
  let offset = offset + 0.0002
end
let sine_fit = alpha_i0*beta*(x + x0)*sqrt(2 - (beta*(x + x0))^2)

* FIGURES
let i0_ua = gamma_i0/1.0015
let alpha_over_gamma = alpha_i0/gamma_i0
let alpha_gamma_err_pct = 100*(alpha_over_gamma/(0.9083/1.0015) - 1)
let beta_err_pct = 100*(beta/1.2204 - 1)
let delta_err_pct = 100*(delta/1.0608 - 1)
let phi_err = phi - 0.0122
let sine_fit_rms = sqrt(mean((sine_ua - sine_fit)^2))/i0_ua
let cos_fit_rms = sqrt(mean((cos_ua - cos_fit)^2))/i0_ua
let sum_gap_ua = mean(cos_sum_ua) - mean(sine_sum_ua)
let sine_sum_span_ua = vecmax(sine_sum_ua) - vecmin(sine_sum_ua)
let cos_sum_span_ua = vecmax(cos_sum_ua) - vecmin(cos_sum_ua)
let supply_ua = mean(i(vm_avdd))*1e6
echo "v_x = $&v_x"
echo "i0_ua = $&i0_ua"
echo "alpha_over_gamma = $&alpha_over_gamma"
echo "beta = $&beta"
echo "delta = $&delta"
echo "phi = $&phi"
echo "alpha_gamma_err_pct = $&alpha_gamma_err_pct"
echo "beta_err_pct = $&beta_err_pct"
echo "delta_err_pct = $&delta_err_pct"
echo "phi_err = $&phi_err"
echo "sine_offset_x = $&x0"
echo "sine_fit_rms = $&sine_fit_rms"
echo "cos_fit_rms = $&cos_fit_rms"
echo "sum_gap_ua = $&sum_gap_ua"
echo "sine_sum_span_ua = $&sine_sum_span_ua"
echo "cos_sum_span_ua = $&cos_sum_span_ua"
echo "supply_ua = $&supply_ua"
wrdata shaper_dc.txt x sine_ua cos_ua sine_sum_ua cos_sum_ua sine_fit cos_fit
.endc
.end
