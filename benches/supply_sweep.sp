MOLT supply sweep bench: the reading and regulated as the supply sags, code 64

.include sg13g2_stdcell.spice
.include $ROOT/spice/molt.sp
.include $ROOT/benches/slope.inc

.csparam vdd_cs={vdd}

* supply, swept down from vdd to 0.7 V in the control block
vsupply vdd 0 dc {vdd}
bslope ks 0 v=slope_v_per_k

* sensor
xdut vdd 0 ptat_out comp ready sar_cal sar_eq sar_t0 sar_t1 sar_t2 sar_t3 sar_t4 sar_t5 sar_t6 regulated molt

* SAR outputs held after calibration
* Normal mode at code 64. trim6 follows the supply, so the kit buffer behind
* it never sees an input above its own rail.
vcal sar_cal 0 0
veq sar_eq 0 0
vt0 sar_t0 0 0
vt1 sar_t1 0 0
vt2 sar_t2 0 0
vt3 sar_t3 0 0
vt4 sar_t4 0 0
vt5 sar_t5 0 0
bt6 sar_t6 0 v=v(vdd)

* starting point, as in the supply rejection bench
.nodeset v(xdut.pgate)={vdd-0.55}
.nodeset v(xdut.xcore.xq1.t)=0 v(xdut.xcore.xq8nw.t)=0 v(xdut.xcore.xq8n.t)=0 v(xdut.xcore.xq8ne.t)=0
+ v(xdut.xcore.xq8w.t)=0 v(xdut.xcore.xq8e.t)=0 v(xdut.xcore.xq8sw.t)=0 v(xdut.xcore.xq8s.t)=0 v(xdut.xcore.xq8se.t)=0
.nodeset v(xdut.xtrimbias.vq)=0.70 v(xdut.xtrimbias.ve)=0.70

.option reltol=1e-5
.save v(vdd) v(ptat_out) v(regulated) v(ks) v(xdut.va) v(xdut.vb)

.control
set num_threads=1

* sweep the supply down
dc vsupply $&vdd_cs 0.7 -5m
let n = length(v(vdd))
if n lt 10
  echo "error: the sweep stopped after $&n points; no figures printed"
  quit 1
end

* stop on a core left without current
let reading = v(ptat_out)/v(ks)[0] - 273.15
let read_start = reading[0]
echo "read_start_c = $&read_start"
if read_start lt -100
  echo "error: the core did not start; no figures printed"
  quit 1
end

* walk the sweep
* Find where the reading first leaves 0.1 C of its value at the top of the
* sweep, where regulated first falls, and the worst error while it is high.
let k = 0
let band_leave_v = 0
let regulated_fall_v = 0
let worst = 0
let falling = 0
while k lt n
  let error = abs(reading[k] - read_start)
  if error gt 0.1
    if band_leave_v eq 0
      let band_leave_v = v(vdd)[k]
    end
  end
  if v(regulated)[k] lt 0.5*v(vdd)[k]
    if regulated_fall_v eq 0
      let regulated_fall_v = v(vdd)[k]
    end
    let falling = 1
  end
  if falling eq 0
    if error gt worst
      let worst = error
    end
  end
  let k = k + 1
end

* report
let regulated_error_c = worst
echo "band_leave_v = $&band_leave_v"
echo "regulated_fall_v = $&regulated_fall_v"
echo "regulated_error_c = $&regulated_error_c"
.endc
.end
