MOLT sensor bench: power-up, calibration and one ADC sample

.include sg13g2_stdcell.spice
.include $ROOT/spice/molt.sp
.include $ROOT/benches/slope.inc

.param trelease=30u
.param track_us=2.5

* ADC sample time
* About 16 us after calibration ends at slow. The output stage's sink bias
* settles through its 6 us low-pass after the loop closes, and moves the input
* by up to 50 uV on the way (design notes). Sampled at 45.5 us, 2 to 6 us after
* calibration, typical read up to 0.19 C low.
.param tsample=57.5u
.csparam tsample_cs={tsample}

* resistor skew
* skew=1 sets rsil to its wcs sheet resistance and rppd to its bcs one, and
* skew=-1 the reverse, to show the two film types moving apart. The sheets are
* changed by alterparam in the control block, and only when skew is not 0,
* because ngspice applies a .param inside a false .if and would replace the
* corner's own sheets in every run.
.param skew=0
.param rsil_skewed={7.0*(1+0.14*skew)}
.param rppd_skewed={260*(1-0.10*skew)}
.csparam skew_cs={skew}
.csparam rsil_skewed_cs={rsil_skewed}
.csparam rppd_skewed_cs={rppd_skewed}
.param forced=0

* npn and resistor mismatch
* npn_mismatch=0 turns the kit's npn13G2 area mismatch off (its mm_ok
* parameter) and res_mismatch=0 that of rppd and rsil, while the others stay
* on, to split the temperature error of the mismatch samples by device type.
* The defaults keep the kit's models as they are.
.param npn_mismatch=1
.param res_mismatch=1
.csparam npn_mm={npn_mismatch}
.csparam res_mm={res_mismatch}
.param fcode0=0 fcode1=0 fcode2=0 fcode3=0 fcode4=0 fcode5=0 fcode6=1

* supply, 10 us ramp through the package and grid
vsupply vsrc 0 pwl(0 {forced*vdd} 10u {vdd})
rsupply vsrc vdd 2
csupply vdd 0 20p
vidd vdd vdda 0
bt tk 0 v=temper
bslope ks 0 v=slope_v_per_k
brelease trel 0 v={trelease}

* clock and reset, through kit buffers for real edges
vclkin clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclkin clksrc clkin 200
xbclk clkpin clkin vdda 0 sg13g2_buf_1
vrstin rstsrc 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrstin rstsrc rstin 200
xbrst rstpin rstin vdda 0 sg13g2_buf_1

* sensor
xdut vdda 0 ptat_out comp ready sar_cal sar_eq sar_t0 sar_t1 sar_t2 sar_t3 sar_t4 sar_t5 sar_t6 regulated molt

* SAR through d_cosim
aadc [clkpin rstpin comp ready regulated] [dclk drst dcomp dready dregulated] adcbridge
.model adcbridge adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10)
asar [dregulated dready dcomp drst dclk] [dvalid ddone deq dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0] null sarmodel
.model sarmodel d_cosim simulation="$ROOT/build/cosim/molt_sar_cosim.so" delay=1e-10
adac [dvalid ddone deq dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0] [valid done qeq qcal qt6 qt5 qt4 qt3 qt2 qt1 qt0] dacbridge
.model dacbridge dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)

* logic-to-pin interface
* The bridge levels are fixed, so each pin is rescaled to the supply. After the
* transient the code can be forced here for the fine operating point.
bcal sar_cal 0 v = (1-forced)*v(qcal)*v(vdda)/1.2
beq sar_eq 0 v = (1-forced)*v(qeq)*v(vdda)/1.2
bt0 sar_t0 0 v = ((1-forced)*v(qt0)/1.2 + forced*fcode0)*v(vdda)
bt1 sar_t1 0 v = ((1-forced)*v(qt1)/1.2 + forced*fcode1)*v(vdda)
bt2 sar_t2 0 v = ((1-forced)*v(qt2)/1.2 + forced*fcode2)*v(vdda)
bt3 sar_t3 0 v = ((1-forced)*v(qt3)/1.2 + forced*fcode3)*v(vdda)
bt4 sar_t4 0 v = ((1-forced)*v(qt4)/1.2 + forced*fcode4)*v(vdda)
bt5 sar_t5 0 v = ((1-forced)*v(qt5)/1.2 + forced*fcode5)*v(vdda)
bt6 sar_t6 0 v = ((1-forced)*v(qt6)/1.2 + forced*fcode6)*v(vdda)

* ADC front end
* A kit transmission gate and a 2 pF cap_cmim that starts from 0 V and tracks
* for track_us before the sample at tsample. A track_us as long as tsample
* keeps it connected from the start, as a static load.
vtrackin tracksrc 0 pwl(0 0 {tsample-track_us*1u} 0 {tsample+1n-track_us*1u} {vdd} {tsample} {vdd} {tsample+1n} 0)
rtrackin tracksrc trackin 200
xbtrack track trackin vdda 0 sg13g2_buf_1
xitrack trackb trackin vdda 0 sg13g2_inv_1
xnadc ptat_out track adc 0 sg13_lv_nmos w=1u l=0.13u
xpadc ptat_out trackb adc vdda sg13_lv_pmos w=1u l=0.13u
xcadc adc 0 cap_cmim w=36.5u l=36.5u ic=0

.option method=gear reltol=1e-4
.ic v(adc)=0
.save v(ptat_out) v(adc) v(done) v(qcal) v(qeq) v(comp) v(xdut.pgate) v(xdut.inp) v(xdut.inn) v(vdda) i(vidd)
.save v(qt0) v(qt1) v(qt2) v(qt3) v(qt4) v(qt5) v(qt6) v(tk) v(ks) v(trel)

.control
set num_threads=1
* Only the kit's mismatch models draw an npn area (the others leave it at 0)
* and know mm_ok, so the switches act in mismatch samples alone.
let q1_area = @q.xdut.xcore.xq1.qnpn13g2[area]
let needs_reset = 0
if q1_area ne 0
  if npn_mm eq 0
    alterparam npn13g2 mm_ok=0
    let needs_reset = 1
  end
  if res_mm eq 0
    alterparam rppd mm_ok=0
    alterparam rsil mm_ok=0
    let needs_reset = 1
  end
end
if skew_cs ne 0
  alterparam rsh_rsil = $&rsil_skewed_cs
  alterparam rsh_rppd = $&rppd_skewed_cs
  let needs_reset = 1
end
if needs_reset ne 0
  reset
end
* A 20 ns step limit. With 50 ns and the first, harder start-up pull-down,
* three of the 20 mismatch samples at slow, 0 C stopped during the supply
* ramp (design notes); the softer pull-down fixed the cause, and the limit is
* kept as margin at 38 s of CPU time for a run at slow.
let t_stop = tsample_cs + 0.5e-6
tran 20n $&t_stop uic

* A run that stopped early prints no figures, so that it reads as no value.
let t_end = time[length(time)-1]
if t_end lt t_stop - 0.1e-6
  echo "error: the transient stopped at $&t_end s; no figures printed"
  quit 1
end

* read-out window before the sample
let t_from = tsample_cs - 1.5e-6
let t_to = tsample_cs - 0.5e-6

* R1 from its four units, so the resistor corner can be read from the log
let r1_ohm = @n.xdut.xcore.xr1a.nr1[r_dc] + @n.xdut.xcore.xr1b.nr1[r_dc] + @n.xdut.xcore.xr1c.nr1[r_dc] + @n.xdut.xcore.xr1d.nr1[r_dc]
echo "r1_ohm = $&r1_ohm"

* timing
meas tran t_done when v(done)=0.6 rise=1
meas tran t_cal_on when v(qcal)=0.6 rise=1
meas tran t_cal_off when v(qcal)=0.6 fall=1
let t_rel = v(trel)[0]
let cal_time_us = (t_done - t_rel)*1e6
echo "cal_time_us = $&cal_time_us"

* sampled output
let t_read = tsample_cs - 0.01e-6
meas tran v_sample find v(adc) at=$&t_read
meas tran v_settled find v(ptat_out) at=$&t_read
let tkel = v(tk)[0] + 273.15
let temp_read = v_sample/v(ks)[0] - 273.15
let temp_error_c = temp_read - v(tk)[0]
echo "vptat_v = $&v_sample"
let die_temp_c = v(tk)[0]
echo "die_temp_c = $&die_temp_c"
echo "temp_error_c = $&temp_error_c"
let temp_pass = abs(temp_error_c) le 2.5
echo "temp_pass = $&temp_pass"

* settling after close
meas tran pgate_final find v(xdut.pgate) at=42.9e-6
meas tran pgate_close_max max v(xdut.pgate) from=$&t_cal_off to=42.9e-6
meas tran pgate_close_min min v(xdut.pgate) from=$&t_cal_off to=42.9e-6
let step_up = pgate_close_max - pgate_final
let step_down = pgate_final - pgate_close_min
let pgate_step_mv = 1e3*(step_up*(step_up gt step_down) + step_down*(step_up le step_down))
echo "pgate_step_mv = $&pgate_step_mv"
meas tran ptat_final find v(ptat_out) at=42.9e-6
let ptat_band = abs(v(ptat_out) - ptat_final) gt 1e-4
let ptat_last = t_cal_off
let n = length(ptat_band)
let k = 0
while k lt n
  if ptat_band[k] gt 0.5
    if time[k] le 42.9e-6
      if time[k] ge t_cal_off
        let ptat_last = time[k]
      end
    end
  end
  let k = k + 1
end
let ptat_settle_us = (ptat_last - t_cal_off)*1e6
echo "ptat_settle_us = $&ptat_settle_us"

* supply current after calibration
meas tran idd_avg avg i(vidd) from=42.5e-6 to=42.9e-6
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"

* pgate during the search
* Taken from the first equalize pulse to the close, because with the reset
* released at the end of the supply ramp cal rises while the hold amplifier
* is still finishing the core's start-up.
meas tran t_search when v(qeq)=0.6 rise=1
meas tran pgate_ref find v(xdut.pgate) at=$&t_search
meas tran pgate_max max v(xdut.pgate) from=$&t_search to=$&t_cal_off
meas tran pgate_min min v(xdut.pgate) from=$&t_search to=$&t_cal_off
let drift_up = pgate_max - pgate_ref
let drift_down = pgate_ref - pgate_min
let pgate_drift_mv = 1e3*(drift_up*(drift_up gt drift_down) + drift_down*(drift_up le drift_down))
echo "pgate_drift_mv = $&pgate_drift_mv"

* final code
meas tran c0 find v(qt0) at=$&t_to
meas tran c1 find v(qt1) at=$&t_to
meas tran c2 find v(qt2) at=$&t_to
meas tran c3 find v(qt3) at=$&t_to
meas tran c4 find v(qt4) at=$&t_to
meas tran c5 find v(qt5) at=$&t_to
meas tran c6 find v(qt6) at=$&t_to
let b0 = c0 gt 0.6
let b1 = c1 gt 0.6
let b2 = c2 gt 0.6
let b3 = c3 gt 0.6
let b4 = c4 gt 0.6
let b5 = c5 gt 0.6
let b6 = c6 gt 0.6
let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6
echo "code = $&code"

* residual offset at the final code
let input_diff = v(xdut.inp) - v(xdut.inn)
meas tran offset_avg avg input_diff from=$&t_from to=$&t_to
let offset_mv = 1e3*offset_avg
let offset_abs = abs(offset_mv)
let offset_pass = offset_abs le 0.3
echo "offset_mv = $&offset_mv"
echo "offset_pass = $&offset_pass"
.endc
.end
