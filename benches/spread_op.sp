MOLT operating point for the mismatch model
.include sg13g2_stdcell.spice
.include $ROOT/spice/molt.sp

* The SAR is stood in by fixed levels at code 64. cal and eq rise together at
* tcal, so the first transient ends in normal operation and the second ends in
* comparator mode with y equalized to cmp. Device figures are read at the end
* of each transient, because an operating point from scratch can stop in the
* core's dead state.
.param tcal=46u

* supply, 10 us ramp as in the sensor bench, read near the time of its sample
vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vdd 2
csupply vdd 0 20p
bt tk 0 v=temper

xdut vdd 0 ptat_out comp ready sar_cal sar_eq sar_t0 sar_t1 sar_t2 sar_t3 sar_t4 sar_t5 sar_t6 regulated molt

vcal sar_cal 0 pwl(0 0 {tcal} 0 {tcal+10n} {vdd})
veq sar_eq 0 pwl(0 0 {tcal} 0 {tcal+10n} {vdd})
vt0 sar_t0 0 0
vt1 sar_t1 0 0
vt2 sar_t2 0 0
vt3 sar_t3 0 0
vt4 sar_t4 0 0
vt5 sar_t5 0 0
vt6 sar_t6 0 {vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1

* normal operation
tran 20n 45u uic
let t_end = time[length(time)-1]
if t_end lt 44.9e-6
  echo "error: the first transient stopped at $&t_end s; no figures printed"
  quit 1
end
let temp_c = v(tk)[length(time)-1]
echo "die_temp_c = $&temp_c"
let value = v(vdd)[length(time)-1]
echo "vdd_v = $&value"
let value = v(ptat_out)[length(time)-1]
echo "ptat_v = $&value"
let value = v(xdut.va)[length(time)-1] - v(xdut.vb)[length(time)-1]
echo "va_vb_v = $&value"
let value = v(xdut.xtrimbias.vq)[length(time)-1]
echo "trim_vbe_v = $&value"
let value = v(xdut.xtrimbias.ve)[length(time)-1]
echo "trim_ve_v = $&value"
let value = v(vdd)[length(time)-1] - v(xdut.xcore.sb)[length(time)-1]
echo "mpb_rs_v = $&value"
let value = v(xdut.vb)[length(time)-1] - v(xdut.xcore.ne)[length(time)-1]
echo "r1_v = $&value"

* amplifier devices
let value = @n.xdut.xamp.xm1.nsg13_lv_nmos[ids]
echo "m1_ids = $&value"
let value = @n.xdut.xamp.xm1.nsg13_lv_nmos[gm]
echo "m1_gm = $&value"
let value = @n.xdut.xamp.xm1.nsg13_lv_nmos[gds]
echo "m1_gds = $&value"
let value = @n.xdut.xamp.xm2.nsg13_lv_nmos[ids]
echo "m2_ids = $&value"
let value = @n.xdut.xamp.xm2.nsg13_lv_nmos[gm]
echo "m2_gm = $&value"
let value = @n.xdut.xamp.xm2.nsg13_lv_nmos[gds]
echo "m2_gds = $&value"
let value = @n.xdut.xamp.xm3.nsg13_lv_pmos[ids]
echo "m3_ids = $&value"
let value = @n.xdut.xamp.xm3.nsg13_lv_pmos[gm]
echo "m3_gm = $&value"
let value = @n.xdut.xamp.xm3.nsg13_lv_pmos[gds]
echo "m3_gds = $&value"
let value = @n.xdut.xamp.xm4.nsg13_lv_pmos[ids]
echo "m4_ids = $&value"
let value = @n.xdut.xamp.xm4.nsg13_lv_pmos[gm]
echo "m4_gm = $&value"
let value = @n.xdut.xamp.xm4.nsg13_lv_pmos[gds]
echo "m4_gds = $&value"
let value = @n.xdut.xamp.xm6.nsg13_lv_pmos[ids]
echo "m6_ids = $&value"
let value = @n.xdut.xamp.xm6.nsg13_lv_pmos[gm]
echo "m6_gm = $&value"
let value = @n.xdut.xamp.xm6.nsg13_lv_pmos[gds]
echo "m6_gds = $&value"
let value = @n.xdut.xamp.xmr.nsg13_lv_pmos[ids]
echo "mr_ids = $&value"
let value = @n.xdut.xamp.xmr.nsg13_lv_pmos[gm]
echo "mr_gm = $&value"
let value = @n.xdut.xamp.xmr.nsg13_lv_pmos[gds]
echo "mr_gds = $&value"
let value = @n.xdut.xamp.xm7.nsg13_lv_nmos[ids]
echo "m7_ids = $&value"
let value = @n.xdut.xamp.xm7.nsg13_lv_nmos[gm]
echo "m7_gm = $&value"
let value = @n.xdut.xamp.xmrn.nsg13_lv_nmos[ids]
echo "mrn_ids = $&value"
let value = @n.xdut.xamp.xmrn.nsg13_lv_nmos[gm]
echo "mrn_gm = $&value"
let value = @n.xdut.xamp.xdac.xs0.xm.nsg13_lv_pmos[ids]
echo "dac_unit_ids = $&value"
let value = @n.xdut.xamp.xdac.xs0.xm.nsg13_lv_pmos[gm]
echo "dac_unit_gm = $&value"

* core, output and trim bias devices
let value = @n.xdut.xcore.xmpa.nsg13_lv_pmos[ids]
echo "mpa_ids = $&value"
let value = @n.xdut.xcore.xmpa.nsg13_lv_pmos[gm]
echo "mpa_gm = $&value"
let value = @n.xdut.xcore.xmpb.nsg13_lv_pmos[ids]
echo "mpb_ids = $&value"
let value = @n.xdut.xcore.xmpb.nsg13_lv_pmos[gm]
echo "mpb_gm = $&value"
let value = @n.xdut.xout.xmpout.nsg13_lv_pmos[ids]
echo "mpout_ids = $&value"
let value = @n.xdut.xout.xmpout.nsg13_lv_pmos[gm]
echo "mpout_gm = $&value"
let value = @n.xdut.xtrimbias.xpc.nsg13_lv_pmos[ids]
echo "trim_pc_ids = $&value"
let value = @n.xdut.xtrimbias.xpc.nsg13_lv_pmos[gm]
echo "trim_pc_gm = $&value"
let value = @n.xdut.xtrimbias.xpx1.nsg13_lv_pmos[ids]
echo "trim_px1_ids = $&value"
let value = @n.xdut.xtrimbias.xpx1.nsg13_lv_pmos[gm]
echo "trim_px1_gm = $&value"
let value = @n.xdut.xtrimbias.xpx4.nsg13_lv_pmos[ids]
echo "trim_px4_ids = $&value"
let value = @n.xdut.xtrimbias.xpx4.nsg13_lv_pmos[gm]
echo "trim_px4_gm = $&value"
let value = @n.xdut.xtrimbias.xpa.nsg13_lv_pmos[ids]
echo "trim_pa_ids = $&value"
let value = @n.xdut.xtrimbias.xpa.nsg13_lv_pmos[gm]
echo "trim_pa_gm = $&value"
let value = @n.xdut.xtrimbias.xpb.nsg13_lv_pmos[ids]
echo "trim_pb_ids = $&value"
let value = @n.xdut.xtrimbias.xpb.nsg13_lv_pmos[gm]
echo "trim_pb_gm = $&value"
let value = @n.xdut.xtrimbias.xna.nsg13_lv_nmos[ids]
echo "trim_na_ids = $&value"
let value = @n.xdut.xtrimbias.xna.nsg13_lv_nmos[gm]
echo "trim_na_gm = $&value"
let value = @n.xdut.xtrimbias.xnb.nsg13_lv_nmos[ids]
echo "trim_nb_ids = $&value"
let value = @n.xdut.xtrimbias.xnb.nsg13_lv_nmos[gm]
echo "trim_nb_gm = $&value"
let value = @q.xdut.xcore.xq1.qnpn13g2[ic]
echo "q1_ic = $&value"
let value = @q.xdut.xcore.xq1.qnpn13g2[ib]
echo "q1_ib = $&value"

* comparator mode, y equalized to cmp
reset
tran 20n 56u uic
let t_end = time[length(time)-1]
if t_end lt 55.9e-6
  echo "error: the second transient stopped at $&t_end s; no figures printed"
  quit 1
end
let value = v(xdut.xamp.y)[length(time)-1] - v(xdut.xamp.x)[length(time)-1]
echo "cal_y_x_v = $&value"
let value = @n.xdut.xamp.xm1.nsg13_lv_nmos[ids]
echo "cal_m1_ids = $&value"
let value = @n.xdut.xamp.xm1.nsg13_lv_nmos[gm]
echo "cal_m1_gm = $&value"
let value = @n.xdut.xamp.xm1.nsg13_lv_nmos[gds]
echo "cal_m1_gds = $&value"
let value = @n.xdut.xamp.xm2.nsg13_lv_nmos[ids]
echo "cal_m2_ids = $&value"
let value = @n.xdut.xamp.xm2.nsg13_lv_nmos[gm]
echo "cal_m2_gm = $&value"
let value = @n.xdut.xamp.xm2.nsg13_lv_nmos[gds]
echo "cal_m2_gds = $&value"
let value = @n.xdut.xamp.xm4.nsg13_lv_pmos[ids]
echo "cal_m4_ids = $&value"
let value = @n.xdut.xamp.xm4.nsg13_lv_pmos[gm]
echo "cal_m4_gm = $&value"
let value = @n.xdut.xamp.xm4.nsg13_lv_pmos[gds]
echo "cal_m4_gds = $&value"
let value = @n.xdut.xamp.xm8.nsg13_lv_pmos[ids]
echo "cal_m8_ids = $&value"
let value = @n.xdut.xamp.xm8.nsg13_lv_pmos[gm]
echo "cal_m8_gm = $&value"
let value = @n.xdut.xamp.xm8.nsg13_lv_pmos[gds]
echo "cal_m8_gds = $&value"
let value = @n.xdut.xamp.xm9.nsg13_lv_nmos[ids]
echo "cal_m9_ids = $&value"
let value = @n.xdut.xamp.xm9.nsg13_lv_nmos[gm]
echo "cal_m9_gm = $&value"
.endc
.end
