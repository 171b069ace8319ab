CML divide-by-two with its buffer loads
*cells: div2_cml cml2cmos
.param fin=2.4e9 amp=0.5 settle=24 cycles=8
.csparam vsupply={vdd}
.csparam settle={settle}
.csparam cycles={cycles}

* supplies
vdd_div vdd_div 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* bias currents
i_div vdd_bias bias_div 50u
i_ck vdd_bias bias_ck 50u
i_ck90 vdd_bias bias_ck90 50u
i_fb vdd_bias bias_fb 50u
i_dummy vdd_bias bias_dummy 50u

* tank stand-in, 50 Ohm a side
v_clkp source_p 0 sin({vdd} {amp} {fin} 0 0 0)
v_clkn source_n 0 sin({vdd} {amp} {fin} 0 0 180)
r_clkp source_p clkp 50
r_clkn source_n clkn 50

* divider and its two buffers a pair
xdiv clkp clkn ip in qp qn bias_div vdd_div 0 div2_cml
xck ip in ck bias_ck vdd_buf 0 cml2cmos
xfb ip in fbclk bias_fb vdd_buf 0 cml2cmos
xck90 qp qn ck90 bias_ck90 vdd_buf 0 cml2cmos
xdummy qp qn dummy bias_dummy vdd_buf 0 cml2cmos
c_ck ck 0 100f
c_ck90 ck90 0 100f
* MMD input estimate
c_fb fbclk 0 15f

* Kick the divider once at start. A noiseless symmetric ring would stay metastable.
i_kick ip 0 pulse(0 10u 0 20p 20p 100p 1)

.options method=trap
.control
set num_threads=1
echo > measure.log
let frequencies = vector(5)
let amplitudes = vector(5)
let frequencies[0] = 2.4e9
let amplitudes[0] = 0.5
let frequencies[1] = 1.8e9
let amplitudes[1] = 0.3
let frequencies[2] = 1.8e9
let amplitudes[2] = 0.75
let frequencies[3] = 3.0e9
let amplitudes[3] = 0.3
let frequencies[4] = 3.0e9
let amplitudes[4] = 0.75
let results = vector(5)
let division_errors = 0
let run = 0
while run < 5
  let fin = frequencies[run]
  let amp = amplitudes[run]
  alterparam fin = $&fin
  alterparam amp = $&amp
  reset
  let half_input = 1/(2*fin)
  let tstop = (settle + cycles + 2)*4*half_input
  let step = half_input/100
  tran $&step $&tstop
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let t_first = 0
  let t_last = 0
  let q_first = 0
  let q_last = 0

  * output frequency of both phases
  let first = settle + 1
  let last = settle + cycles + 1
  meas tran t_first when vi=0 rise=$&first >> measure.log
  meas tran t_last when vi=0 rise=$&last >> measure.log
  meas tran q_first when vq=0 rise=$&first >> measure.log
  meas tran q_last when vq=0 rise=$&last >> measure.log
  let f_out = 0
  if t_first > 0 & t_last > t_first & q_first > 0 & q_last > q_first
    let f_i = cycles/(t_last - t_first)
    let f_q = cycles/(q_last - q_first)
    if abs(f_i*2/fin - 1) < 0.005 & abs(f_q*2/fin - 1) < 0.005
      let f_out = f_i
    end
  end
  let results[run] = f_out
  if f_out = 0
    let division_errors = division_errors + 1
  end

  * phase, swing, current and input load at the nominal point
  if run = 0
    let ok = 1
    let rise_i = 0
    let rise_q = 0
    let fall_i = 0
    let fall_q = 0
    meas tran rise_i when vi=0 rise=$&first >> measure.log
    meas tran rise_q when vq=0 rise=1 td=$&rise_i >> measure.log
    meas tran fall_i when vi=0 fall=1 td=$&rise_i >> measure.log
    meas tran fall_q when vq=0 fall=1 td=$&fall_i >> measure.log
    if rise_i <= 0 | rise_q <= rise_i | fall_i <= rise_i | fall_q <= fall_i
      let ok = 0
    end
    let period = t_last - t_first
    let period = period/cycles
    let iq_rise = (rise_q - rise_i)/period*360 - 90
    let iq_fall = (fall_q - fall_i)/period*360 - 90
    let iq_err = max(abs(iq_rise), abs(iq_fall))
    let i_high = 0
    let i_low = 0
    let i_div = 1
    meas tran i_high max v(ip) from=$&t_first to=$&t_last >> measure.log
    meas tran i_low min v(ip) from=$&t_first to=$&t_last >> measure.log
    meas tran i_div avg i(vdd_div) from=$&t_first to=$&t_last >> measure.log
    if i_high <= i_low | i_div >= 0
      let ok = 0
    end

    * input capacitance, projection of the clock current on dv/dt
    let slope_p = deriv(v(clkp))
    let slope_n = deriv(v(clkn))
    let charge_p = (v(source_p) - v(clkp))/50*slope_p
    let charge_n = (v(source_n) - v(clkn))/50*slope_n
    let norm_p = slope_p*slope_p
    let norm_n = slope_n*slope_n
    let num_p = 0
    let num_n = 0
    let den_p = 0
    let den_n = 0
    meas tran num_p integ charge_p from=$&t_first to=$&t_last >> measure.log
    meas tran num_n integ charge_n from=$&t_first to=$&t_last >> measure.log
    meas tran den_p integ norm_p from=$&t_first to=$&t_last >> measure.log
    meas tran den_n integ norm_n from=$&t_first to=$&t_last >> measure.log
    if den_p <= 0 | den_n <= 0
      let ok = 0
    end
    if ok = 1
      let f_out_ghz = f_out/1e9
      let swing_mv_pp = (i_high - i_low)*1e3
      let supply_ma = -i_div*1e3
      let cin_p_ff = num_p/den_p*1e15
      let cin_n_ff = num_n/den_n*1e15
      echo "f_out_ghz = $&f_out_ghz"
      echo "iq_err_deg = $&iq_err"
      echo "swing_mv_pp = $&swing_mv_pp"
      echo "supply_ma = $&supply_ma"
      echo "cin_p_ff = $&cin_p_ff"
      echo "cin_n_ff = $&cin_n_ff"
    else
      echo "div2: a measurement at 2.4 GHz failed, no figures printed for it"
    end
  end
  destroy all
  let run = run + 1
end

* division at the band edges, weakest drive first
let f_out_1p8_ghz = results[1]/1e9
let f_out_1p8_ghz_strong = results[2]/1e9
let f_out_3p0_ghz = results[3]/1e9
let f_out_3p0_ghz_strong = results[4]/1e9
echo "f_out_1p8_ghz = $&f_out_1p8_ghz"
echo "f_out_1p8_ghz_strong = $&f_out_1p8_ghz_strong"
echo "f_out_3p0_ghz = $&f_out_3p0_ghz"
echo "f_out_3p0_ghz_strong = $&f_out_3p0_ghz_strong"
echo "division_errors = $&division_errors"
.endc
.end
