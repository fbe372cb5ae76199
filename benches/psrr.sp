MOLT supply rejection bench: ptat_out against a small signal on vdd, code 64

.include sg13g2_stdcell.spice
.include $ROOT/spice/molt.sp
.include $ROOT/benches/slope.inc

* supply with the AC stimulus
vsupply vdd 0 dc {vdd} ac 1
bt tk 0 v=temper
bslope ks 0 v=slope_v_per_k

* sensor
xdut vdd 0 ptat_out comp ready sar_cal sar_eq sar_t0 sar_t1 sar_t2 sar_t3 sar_t4 sar_t5 sar_t6 regulated molt

* SAR outputs held after calibration
* Normal mode at code 64. The sources drive the sar_* pins, so the kit buffers
* and inverters of molt.sp still make the switch levels from vdd.
vcal sar_cal 0 0
veq sar_eq 0 0
vt0 sar_t0 0 0
vt1 sar_t1 0 0
vt2 sar_t2 0 0
vt3 sar_t3 0 0
vt4 sar_t4 0 0
vt5 sar_t5 0 0
vt6 sar_t6 0 {vdd}

* ADC front end while it tracks
* The transmission gate is on and the 2 pF sits on ptat_out, as when the
* reading is taken.
xnadc ptat_out vdd adc 0 sg13_lv_nmos w=1u l=0.13u
xpadc ptat_out 0 adc vdd sg13_lv_pmos w=1u l=0.13u
xcadc adc 0 cap_cmim w=36.5u l=36.5u

* starting point
* The core is self-biased and has a second operating point with no current.
* pgate starts about 0.55 V below vdd, where the core settles after
* calibration, and the npn13G2 thermal nodes start at zero rise, as in the loop
* bench.
.nodeset v(xdut.pgate)={vdd-0.55}
.nodeset v(xdut.xcore.xq1.t)=0 v(xdut.xcore.xq8nw.t)=0 v(xdut.xcore.xq8n.t)=0 v(xdut.xcore.xq8ne.t)=0
+ v(xdut.xcore.xq8w.t)=0 v(xdut.xcore.xq8e.t)=0 v(xdut.xcore.xq8sw.t)=0 v(xdut.xcore.xq8s.t)=0 v(xdut.xcore.xq8se.t)=0
.nodeset v(xdut.xtrimbias.vq)=0.70 v(xdut.xtrimbias.ve)=0.70

.option reltol=1e-4

.control
set num_threads=1

* operating point
op
let vptat_v = v(ptat_out)
let pgate_v = v(xdut.pgate)
let tkel = v(tk) + 273.15
let v_ideal = v(ks)*tkel
echo "vptat_v = $&vptat_v"
echo "pgate_v = $&pgate_v"

* A core left in its zero-current state gives ptat_out near 0 V and a
* meaningless rejection, so the run stops without figures.
let core_ratio = vptat_v/v_ideal
if core_ratio lt 0.8
  echo "error: ptat_out is $&vptat_v V against $&v_ideal V on the ideal line; the core is off, no figures printed"
  quit 1
end

* rejection from 0.1 Hz to 100 MHz
ac dec 20 0.1 1e8
let psrr_db = -db(v(ptat_out)/v(vdd))
meas ac psrr_db_dc find psrr_db at=0.1
meas ac psrr_db_1k find psrr_db at=1e3
meas ac psrr_db_100k find psrr_db at=1e5
meas ac psrr_db_1meg find psrr_db at=1e6
meas ac psrr_db_10meg find psrr_db at=1e7

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.txt psrr_db
.endc
.end
