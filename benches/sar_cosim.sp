MOLT SAR co-simulation with a behavioural comparator

* Run from the project root after make cosim, because the library path below
* is relative (ngspice -b benches/sar_cosim.sp).

* Offsets, one for each calibration
.param offset1 = -7.0m
.param offset2 = -3.17m
.param offset3 = -0.02m
.param offset4 = 0
.param offset5 = 0.03m
.param offset6 = 1.234m
.param offset7 = 6.3m
.param offset8 = 7.0m

.param vdd = 1.2
.param unit = 0.05m

* Supply, clock, reset and ready
* The first calibration is a power-up: ready rises at 1.2 us under rst_n,
* which is released at 22 us. The next six are 20 us each from 40 us, with
* rst_n low for the first 2 us and ready high. In the last, from 160 us,
* ready drops under rst_n and rises 3.2 us after rst_n is released. All
* calibrations run in one transient with one SAR instance, because the
* library stays loaded across alterparam and reset and the Verilator shim
* keeps one output table for every instance, so a second run can start with
* stuck outputs.
vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
vclock clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vreset rst_n 0 pwl(0 0 22u 0 22.005u {vdd}
+ 40.2u {vdd} 40.205u 0 42u 0 42.005u {vdd} 60.2u {vdd} 60.205u 0 62u 0 62.005u {vdd}
+ 80.2u {vdd} 80.205u 0 82u 0 82.005u {vdd} 100.2u {vdd} 100.205u 0 102u 0 102.005u {vdd}
+ 120.2u {vdd} 120.205u 0 122u 0 122.005u {vdd} 140.2u {vdd} 140.205u 0 142u 0 142.005u {vdd}
+ 160.2u {vdd} 160.205u 0 162u 0 162.005u {vdd})
vregulated regulated 0 {vdd}
vready ready 0 pwl(0 0 1.2u 0 1.205u {vdd} 160.7u {vdd} 160.705u 0 165.2u 0 165.205u {vdd})
voffset offset 0 pwl(0 {offset1} 41u {offset1} 41.001u {offset2} 61u {offset2} 61.001u {offset3}
+ 81u {offset3} 81.001u {offset4} 101u {offset4} 101.001u {offset5} 121u {offset5} 121.001u {offset6}
+ 141u {offset6} 141.001u {offset7} 161u {offset7} 161.001u {offset8})

* Bridges and the co-simulated SAR
* d_cosim takes vector bits from the MSB, so the node lists are din[4:0] and
* dout[10:0] of molt_sar_cosim. The monitor's regulated input is held high.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
.model sar_logic d_cosim simulation="build/cosim/molt_sar_cosim.so" delay=1n

ain [regulated ready comp rst_n clk] [regulated_d ready_d comp_d rst_n_d clk_d] to_digital
asar [regulated_d ready_d comp_d rst_n_d clk_d]
+ [valid_d done_d eq_d cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] sar_logic
aout [valid_d done_d eq_d cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [valid done equalize cal trim6 trim5 trim4 trim3 trim2 trim1 trim0] to_analog

* Comparator stand-in
* The trim DAC gives (2*code - 127) units. Half a code step (one unit) is
* subtracted from each trial so that the search rounds to the nearest code
* rather than truncating. comp high keeps the trial bit.
bcode code 0 v = (v(trim6) > v(half) ? 64 : 0) + (v(trim5) > v(half) ? 32 : 0)
+ + (v(trim4) > v(half) ? 16 : 0) + (v(trim3) > v(half) ? 8 : 0)
+ + (v(trim2) > v(half) ? 4 : 0) + (v(trim1) > v(half) ? 2 : 0)
+ + (v(trim0) > v(half) ? 1 : 0)
bcomp comp 0 v = ((2*v(code) - 127 - 1)*{unit} < v(offset)) ? v(vdd) : 0

.control
set num_threads=1
save vdd clk rst_n ready half offset comp code cal equalize done
tran 10n 210u

* Check that reset acts before the first clock edge
let failures = 0
let power_up_code = -1
meas tran power_up_code find v(code) at=0.3u
echo "power_up_code = $&power_up_code"
if power_up_code ne 64
  echo "reset did not act before the first clock edge"
  let failures = failures + 1
end
echo

let eq_level = v(equalize)/v(vdd)
let eq_clock_low_level = eq_level*(1 - v(clk)/v(vdd))
let controls = v(cal) + v(equalize) + v(done)

* Calibration windows
* Cycles are counted from rst_n release, except in the last window, where
* they are counted from the clock edge before cal rises.
compose window_starts values 0 40u 60u 80u 100u 120u 140u 160u
compose window_stops values 39.9u 59.9u 79.9u 99.9u 119.9u 139.9u 159.9u 209.9u
let late_window = 7
let index = 0

while index lt 8
  let start = window_starts[index]
  let stop = window_stops[index]
  let final_time = stop - 0.4u

  * Mark every measure so that one that fails is caught
  let release = -1
  let ready_rise = -1
  let cal_rise = -1
  let cal_fall = -1
  let eq_rise = -1
  let eq_fall = -1
  let done_rise = -1
  let offset_value = -1
  let reset_code = -1
  let reset_controls = -1
  let first_trial = -1
  let final_code = -1
  let eq_high = -1
  let eq_while_clk_low = -1

  meas tran release when v(rst_n)=v(half) rise=1 from=$&start to=$&stop
  meas tran cal_rise when v(cal)=v(half) rise=1 from=$&start to=$&stop
  meas tran cal_fall when v(cal)=v(half) fall=1 from=$&start to=$&stop
  meas tran eq_rise when v(equalize)=v(half) rise=1 from=$&start to=$&stop
  meas tran eq_fall when v(equalize)=v(half) fall=7 from=$&start to=$&stop
  meas tran done_rise when v(done)=v(half) rise=1 from=$&start to=$&stop
  meas tran offset_value find v(offset) at=$&final_time
  meas tran final_code find v(code) at=$&final_time
  meas tran eq_high integ eq_level from=$&start to=$&stop
  meas tran eq_while_clk_low integ eq_clock_low_level from=$&start to=$&stop

  * Print the figures of this calibration
  let okay = 1
  let offset_mv = offset_value/1m
  echo "offset_mv = $&offset_mv"
  if release lt 0 or cal_rise lt 0 or cal_fall lt 0 or eq_rise lt 0 or eq_fall lt 0 or done_rise lt 0
    echo "missing edge: release $&release cal $&cal_rise $&cal_fall eq $&eq_rise $&eq_fall done $&done_rise"
    let okay = 0
  else
    let reference = release
    if index eq late_window
      let reference = floor((cal_rise - 0.5u)/1u)*1u

      * Check that the sequence waited for ready after rst_n
      meas tran ready_rise when v(ready)=v(half) rise=1 from=$&start to=$&stop
      let wait_end = cal_rise - 0.1u
      let wait_code_swing = -1
      let wait_controls = -1
      meas tran wait_code_swing pp v(code) from=$&release to=$&wait_end
      meas tran wait_controls max controls from=$&release to=$&wait_end
      if ready_rise lt 0 or wait_code_swing lt 0 or wait_controls lt 0
        echo "missing ready measure"
        let okay = 0
      else
        let ready_after_release_us = (ready_rise - release)/1u
        let ready_to_cal_edges = floor((cal_rise - 0.5u)/1u) - floor((ready_rise - 0.5u)/1u)
        echo "ready_after_release_us = $&ready_after_release_us"
        echo "ready_to_cal_edges = $&ready_to_cal_edges"
        if ready_after_release_us le 0 or ready_to_cal_edges lt 3
          echo "the search did not wait for ready"
          let okay = 0
        end
        if wait_code_swing gt 1m or wait_controls gt 1m
          echo "the SAR moved before ready"
          let okay = 0
        end
      end
    end

    let cal_time_us = (done_rise - reference)/1u
    let cal_rise_cycle = floor((cal_rise - reference)/1u + 0.5)
    let cal_fall_cycle = floor((cal_fall - reference)/1u + 0.5)
    let eq_first_cycle = floor((eq_rise - reference)/1u + 0.5)
    let eq_last_cycle = floor((eq_fall - reference)/1u + 0.5)
    let done_cycle = floor((done_rise - reference)/1u + 0.5)
    echo "cal_time_us = $&cal_time_us"
    echo "cal_rise_cycle = $&cal_rise_cycle"
    echo "cal_fall_cycle = $&cal_fall_cycle"
    echo "eq_first_cycle = $&eq_first_cycle"
    echo "eq_last_cycle = $&eq_last_cycle"
    echo "done_cycle = $&done_cycle"
    if cal_rise_cycle ne 1 or cal_fall_cycle ne 10 or eq_first_cycle ne 3 or eq_last_cycle ne 9 or done_cycle ne 12
      echo "wrong cycle"
      let okay = 0
    end

    * Read the reset code and the first trial
    let reset_time = reference - 0.1u
    let first_trial_time = reference + 2.8u
    meas tran reset_code find v(code) at=$&reset_time
    meas tran reset_controls find controls at=$&reset_time
    meas tran first_trial find v(code) at=$&first_trial_time

    * Check that nothing toggles after done
    let quiet_start = done_rise + 10n
    let code_swing = -1
    let control_swing = -1
    meas tran code_swing pp v(code) from=$&quiet_start to=$&stop
    meas tran control_swing pp controls from=$&quiet_start to=$&stop
    if code_swing lt 0 or control_swing lt 0
      echo "missing activity measure"
      let okay = 0
    else
      let activity = code_swing + control_swing
      echo "activity_after_done_v = $&activity"
      if activity gt 1m
        let okay = 0
      end
    end
  end

  if eq_high lt 0 or eq_while_clk_low lt 0 or reset_code lt 0 or reset_controls lt 0 or first_trial lt 0 or final_code lt 0
    echo "missing level measure"
    let okay = 0
  else
    let eq_high_us = eq_high/1u
    let eq_while_clk_low_ns = eq_while_clk_low/1n
    echo "eq_high_us = $&eq_high_us"
    echo "eq_while_clk_low_ns = $&eq_while_clk_low_ns"
    echo "reset_code = $&reset_code"
    echo "first_trial_code = $&first_trial"
    echo "code = $&final_code"

    * Check that neither neighbouring code is nearer
    let residual_mv = (offset_value - (2*final_code - 127)*0.05m)/1m
    let distance = abs(residual_mv)
    let distance_below = abs(residual_mv + 0.1)
    let distance_above = abs(residual_mv - 0.1)
    echo "residual_mv = $&residual_mv"
    if final_code gt 0 and distance gt distance_below + 1e-9
      echo "a lower code is nearer"
      let okay = 0
    end
    if final_code lt 127 and distance gt distance_above + 1e-9
      echo "a higher code is nearer"
      let okay = 0
    end
    if abs(eq_high_us - 3.5) gt 0.02 or eq_while_clk_low_ns gt 30
      echo "eq is not seven half-cycle pulses inside clk high"
      let okay = 0
    end
    if reset_code ne 64 or reset_controls gt 1m or first_trial ne 64
      echo "wrong reset or first trial"
      let okay = 0
    end
  end

  if okay eq 0
    let failures = failures + 1
    echo "calibration at $&offset_mv mV FAILED"
  else
    echo "calibration at $&offset_mv mV passed"
  end
  echo
  let index = index + 1
end

echo "cosim_failures = $&failures"
.endc

.end
