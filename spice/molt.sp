* MOLT sensor top level

.subckt molt vdd vss ptat_out comp ready sar_cal sar_eq sar_t0 sar_t1 sar_t2 sar_t3 sar_t4 sar_t5 sar_t6

* analog blocks
xcore vdd vss pgate va vb ibias vcas molt_core
xamp vdd vss inp inn pgate ibias tbias cal calb eq eqb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 cmp molt_amp
xswitch vdd vss va vb inp inn cmp cal calb molt_cal_switches
xhold vdd vss va vb pgate molt_hold
xtrimbias vdd vss pgate ibias tbias ptat_out molt_trim_bias
xstart vdd vss pgate sense molt_startup
xout vdd vss pgate vcas ptat_out molt_output

* comparator inverter
xcomp comp cmp vdd vss sg13g2_inv_1

* core ready
* The start-up block's sense node rises once the core passes about a fifth of
* its current; a kit buffer gives the SAR a clean edge.
xready ready sense vdd vss sg13g2_buf_1

* control drivers
* Every SAR output reaches the switches through a kit cell, so the gates see real edges
xbcal cal sar_cal vdd vss sg13g2_buf_1
xical calb sar_cal vdd vss sg13g2_inv_1
xbeq eq sar_eq vdd vss sg13g2_buf_1
xieq eqb sar_eq vdd vss sg13g2_inv_1
xbt0 t0 sar_t0 vdd vss sg13g2_buf_1
xit0 tb0 sar_t0 vdd vss sg13g2_inv_1
xbt1 t1 sar_t1 vdd vss sg13g2_buf_1
xit1 tb1 sar_t1 vdd vss sg13g2_inv_1
xbt2 t2 sar_t2 vdd vss sg13g2_buf_1
xit2 tb2 sar_t2 vdd vss sg13g2_inv_1
xbt3 t3 sar_t3 vdd vss sg13g2_buf_1
xit3 tb3 sar_t3 vdd vss sg13g2_inv_1
xbt4 t4 sar_t4 vdd vss sg13g2_buf_1
xit4 tb4 sar_t4 vdd vss sg13g2_inv_1
xbt5 t5 sar_t5 vdd vss sg13g2_buf_1
xit5 tb5 sar_t5 vdd vss sg13g2_inv_1
xbt6 t6 sar_t6 vdd vss sg13g2_buf_1
xit6 tb6 sar_t6 vdd vss sg13g2_inv_1

* wire load
* pgate runs to every mirror device, the hold amplifier and the start-up
xcpgate pgate vss cparasitic c=30f
.ends molt
