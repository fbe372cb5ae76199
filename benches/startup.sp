MOLT start-up bench: 10 us supply ramp with rst_n held low

.include sg13g2_stdcell.spice
.include $ROOT/spice/molt.sp
.include $ROOT/benches/slope.inc

* supply, 10 us ramp through the package and grid
vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vdd 2
csupply vdd 0 20p
bt tk 0 v=temper
bslope ks 0 v=slope_v_per_k

* clock running, reset held
vclkin clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclkin clksrc clkin 200
xbclk clkpin clkin vdd 0 sg13g2_buf_1
xbrst rstpin 0 vdd 0 sg13g2_buf_1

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

* optional dead start
* With hold_us above zero a bench switch holds pgate at vdd until hold_us, so
* the core starts from its zero-current state after the ramp.
.param hold_us=0
vholdin holdin 0 pwl(0 {vdd*(hold_us > 0)} {hold_us*1u+1n} {vdd*(hold_us > 0)} {hold_us*1u+2n} 0)
sholdpgate vdd xdut.pgate holdin 0 holdswitch
.model holdswitch sw vt=0.3 vh=0.05 ron=100 roff=1e12

* ADC input load
* The 2 pF sits on ptat_out directly, as if the ADC switch were closed for the
* whole start-up, which is the heavier case.
xcadc ptat_out 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(ptat_out) v(xdut.pgate) v(tk) v(ks) v(vdd)

.control
set num_threads=1
tran 5n 40u uic

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(ptat_out) v(vdd)

* final value against the ideal line
meas tran v_final find v(ptat_out) at=39.9e-6
let tkel = v(tk)[0] + 273.15
let v_ideal = v(ks)[0]*tkel
let line_error = abs(v_final/v_ideal - 1)
echo "final_v = $&v_final"
echo "line_error = $&line_error"

* settle time
* The last crossing of the 1 % band counts, so ringing inside the run is seen.
let band = 0.01*v_final
let outside = abs(v(ptat_out) - v_final) gt band
let tlast = 0
let n = length(outside)
let k = 0
while k < n
  if outside[k] gt 0.5
    let tlast = time[k]
  end
  let k = k + 1
end
let settle_us = tlast*1e6
if line_error le 0.1
  echo "settle_us = $&settle_us"
else
  echo "startup: ptat_out ends off the ideal line, no settle figure"
end
.endc
.end
