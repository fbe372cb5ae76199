MOLT supply event bench: a brown-out or a supply step after calibration, against valid

.include sg13g2_stdcell.spice
.include $ROOT/spice/molt.sp
.include $ROOT/benches/slope.inc

.param trelease=30u

* event
* event=0 dips the supply to 0.8 V for 5 us with 100 ns edges. event=1 steps
* it in 100 ns to the other end of the range (1.32 V from 1.2 V or below,
* 1.08 V from above) and holds it there.
.param event=0
.param tevent=64u
.param vevent={event > 0.5 ? (vdd < 1.25 ? 1.32 : 1.08) : 0.8}
.param tlow={event > 0.5 ? 1 : 5u}
.param tend={event > 0.5 ? tevent+12u : tevent+28u}
.csparam event_cs={event}
.csparam tevent_cs={tevent}
.csparam treturn_cs={tevent+200n+5u}
.csparam tend_cs={tend}

* A reading counts once valid is still high this long after it is taken
* (interface table). A dip moves the reading within nanoseconds of its first
* edge, before any monitor can see the loop leave regulation.
.param tconfirm=2u
.csparam tconfirm_cs={tconfirm}

* supply through the package and grid
vsupply vsrc 0 pwl(0 0 10u {vdd} {tevent} {vdd} {tevent+100n} {vevent} {tevent+100n+tlow} {vevent} {tevent+200n+tlow} {vdd})
rsupply vsrc vdd 2
csupply vdd 0 20p
bt tk 0 v=temper
bslope ks 0 v=slope_v_per_k
brelease trel 0 v={trelease}

* clock and reset, through kit buffers for real edges
vclkin clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclkin clksrc clkin 200
xbclk clkpin clkin vdd 0 sg13g2_buf_1
vrstin rstsrc 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrstin rstsrc rstin 200
xbrst rstpin rstin vdd 0 sg13g2_buf_1

* sensor
xdut vdd 0 ptat_out comp ready sar_cal sar_eq sar_t0 sar_t1 sar_t2 sar_t3 sar_t4 sar_t5 sar_t6 regulated molt

* SAR through d_cosim
aadc [clkpin rstpin comp ready regulated] [dclk drst dcomp dready dregulated] adcbridge
.model adcbridge adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10)
asar [dregulated dready dcomp drst dclk] [dvalid ddone deq dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0] null sarmodel
.model sarmodel d_cosim simulation="$ROOT/build/cosim/molt_sar_cosim.so" delay=1e-10
adac [dvalid ddone deq dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0] [valid done qeq qcal qt6 qt5 qt4 qt3 qt2 qt1 qt0] dacbridge
.model dacbridge dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)

* logic-to-pin interface, rescaled to the supply
bcal sar_cal 0 v = v(qcal)*v(vdd)/1.2
beq sar_eq 0 v = v(qeq)*v(vdd)/1.2
bt0 sar_t0 0 v = v(qt0)*v(vdd)/1.2
bt1 sar_t1 0 v = v(qt1)*v(vdd)/1.2
bt2 sar_t2 0 v = v(qt2)*v(vdd)/1.2
bt3 sar_t3 0 v = v(qt3)*v(vdd)/1.2
bt4 sar_t4 0 v = v(qt4)*v(vdd)/1.2
bt5 sar_t5 0 v = v(qt5)*v(vdd)/1.2
bt6 sar_t6 0 v = v(qt6)*v(vdd)/1.2

* ADC input load while it tracks
xcadc ptat_out 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(ptat_out) v(valid) v(done) v(qcal) v(regulated) v(ready) v(vdd) v(tk) v(ks) v(trel) v(xdut.pgate)
.save v(qt0) v(qt1) v(qt2) v(qt3) v(qt4) v(qt5) v(qt6)

.control
set num_threads=1
let t_stop = tend_cs
tran 20n $&t_stop uic

* Stop on a run that ended early
let t_end = time[length(time)-1]
if t_end lt t_stop - 0.1e-6
  echo "error: the transient stopped at $&t_end s; no figures printed"
  quit 1
end

* reading and its settled values
let reading = v(ptat_out)/v(ks)[0] - 273.15
let t_pre_from = tevent_cs - 0.5e-6
meas tran read_pre avg reading from=$&t_pre_from to=$&tevent_cs
let t_post_from = t_stop - 0.5e-6
meas tran read_post avg reading from=$&t_post_from to=$&t_stop
let read_shift_c = read_post - read_pre
echo "read_pre_c = $&read_pre"
echo "read_shift_c = $&read_shift_c"

* lowest amplifier output before and after the event
let t_settled = tevent_cs - 5e-6
meas tran pgate_pre_v min v(xdut.pgate) from=$&t_settled to=$&tevent_cs
meas tran pgate_low_v min v(xdut.pgate) from=$&tevent_cs to=$&t_stop
echo "pgate_pre_v = $&pgate_pre_v"
echo "pgate_low_v = $&pgate_low_v"

* calibration and the first rise of valid
meas tran t_cal_on when v(qcal)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_valid when v(valid)=0.6 rise=1
let t_rel = v(trel)[0]
let cal_time_us = (t_done - t_rel)*1e6
let valid_after_done_us = (t_valid - t_done)*1e6
echo "cal_time_us = $&cal_time_us"
echo "valid_after_done_us = $&valid_after_done_us"

* code held through the event
let t_code = t_stop - 0.1e-6
meas tran c0 find v(qt0) at=$&t_code
meas tran c1 find v(qt1) at=$&t_code
meas tran c2 find v(qt2) at=$&t_code
meas tran c3 find v(qt3) at=$&t_code
meas tran c4 find v(qt4) at=$&t_code
meas tran c5 find v(qt5) at=$&t_code
meas tran c6 find v(qt6) at=$&t_code
let code = (c0 gt 0.6) + 2*(c1 gt 0.6) + 4*(c2 gt 0.6) + 8*(c3 gt 0.6) + 16*(c4 gt 0.6) + 32*(c5 gt 0.6) + 64*(c6 gt 0.6)
echo "code = $&code"

* walk the run once
* Count monitor drops during calibration and valid drops after the event,
* find where the reading leaves and last sits outside 0.1 C of its settled
* value, and take the worst reading that valid still confirms tconfirm later.
let n = length(time)
let k = 0
let j = 0
let cal_drops = 0
let valid_drops = 0
let t_leave = -1
let t_outside = -1
let t_valid_fall = -1
let t_valid_back = -1
let worst = 0
let worst_raw = 0
let regulated_high = v(regulated)[0] gt 0.6
let valid_high = 0
while k lt n
  let t_k = time[k]
  let reg_now = v(regulated)[k] gt 0.6
  if reg_now lt regulated_high
    if t_k ge t_cal_on
      if t_k le t_done
        let cal_drops = cal_drops + 1
      end
    end
  end
  let regulated_high = reg_now
  let valid_now = v(valid)[k] gt 0.6
  if t_k ge tevent_cs
    if valid_now lt valid_high
      let valid_drops = valid_drops + 1
      if t_valid_fall lt 0
        let t_valid_fall = t_k
      end
    end
    if valid_now gt valid_high
      if t_valid_fall ge 0
        if t_valid_back lt 0
          let t_valid_back = t_k
        end
      end
    end
    if abs(reading[k] - read_pre) gt 0.1
      if t_leave lt 0
        let t_leave = t_k
      end
    end
    if abs(reading[k] - read_post) gt 0.1
      let t_outside = t_k
    end
  end
  let valid_high = valid_now
  if valid_now gt 0.5
    if t_k gt t_done
      let settled = read_pre
      if t_k ge tevent_cs
        let settled = read_post
      end
      let error = abs(reading[k] - settled)
      if error gt worst_raw
        let worst_raw = error
      end
      let t_check = t_k + tconfirm_cs
      if t_check le t_stop
        while time[j] lt t_check
          let j = j + 1
        end
        if v(valid)[j] gt 0.6
          if error gt worst
            let worst = error
          end
        end
      end
    end
  end
  let k = k + 1
end

echo "cal_monitor_drops = $&cal_drops"
let valid_error_raw_c = worst_raw
echo "valid_error_raw_c = $&valid_error_raw_c"

* check that valid was high before the event
* With valid low all along no reading is taken, and the error and drop
* figures would pass without testing anything, so they are left out.
let t_before = tevent_cs - 10n
meas tran valid_before find v(valid) at=$&t_before
let valid_error_c = worst

* event figures, in us from the first supply edge or from the supply's return
if valid_before lt 0.6
  echo "dip: valid was low before the event; no valid figures"
else
  if event_cs gt 0.5
    let step_valid_drop = valid_drops gt 0
    let step_settle_us = (t_outside - tevent_cs)*1e6
    echo "valid_error_c = $&valid_error_c"
    echo "step_valid_drop = $&step_valid_drop"
    echo "step_settle_us = $&step_settle_us"
  else
    * A valid that falls and never returns hides every later reading, so
    * the error is printed only if valid stayed high or came back.
    if t_valid_fall lt 0 or t_valid_back ge 0
      echo "valid_error_c = $&valid_error_c"
    else
      echo "dip: valid fell and never came back; no valid_error_c"
    end
    if t_valid_fall lt 0 or t_valid_back lt 0 or t_leave lt 0 or t_outside lt 0
      echo "dip: valid or the reading did not move ($&t_valid_fall $&t_valid_back $&t_leave $&t_outside); no timing figures"
    else
      let valid_fall_ns = (t_valid_fall - tevent_cs)*1e9
      let read_leave_ns = (t_leave - tevent_cs)*1e9
      let read_back_us = (t_outside - treturn_cs)*1e6
      let valid_back_us = (t_valid_back - treturn_cs)*1e6
      let valid_margin_us = valid_back_us - read_back_us
      echo "valid_fall_ns = $&valid_fall_ns"
      echo "read_leave_ns = $&read_leave_ns"
      echo "read_back_us = $&read_back_us"
      echo "valid_back_us = $&valid_back_us"
      echo "valid_margin_us = $&valid_margin_us"
    end
  end
end
.endc
.end
