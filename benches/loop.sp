MOLT loop bench: PTAT loop gain by Tian's injection

.include sg13g2_stdcell.spice
.param calmode=0
.param sinkhold=0
.param holdopen=0

* supply and controls
vs vdd 0 {vdd}
vcal cal 0 {calmode*vdd}
vcalb calb 0 {(1-calmode)*vdd}
veq eq 0 0
veqb eqb 0 {vdd}
vt6 t6 0 {vdd}
vtb6 tb6 0 0
vt0 t0 0 0
vtb0 tb0 0 {vdd}
bt tk 0 v=temper

* loop, wired as in molt.sp with a probe at each driver of pgate
xcore vdd 0 pgate va vb ibias vcas molt_core
xamp vdd 0 inp inn pamp ibias tbias cal calb eq eqb t0 t0 t0 t0 t0 t0 t6 tb0 tb0 tb0 tb0 tb0 tb0 tb6 cmp molt_amp
xswitch vdd 0 va vb inp inn cmp cal calb molt_cal_switches
xhold vdd 0 va vb phold molt_hold
xtrimbias vdd 0 pgate ibias tbias ptat_out molt_trim_bias
xstart vdd 0 pgate sense molt_startup
xout vdd 0 pgate vcas ptat_out molt_output
xcomp comp cmp vdd 0 sg13g2_inv_1
xcpgate pgate 0 cparasitic c=30f

* sink bias held at AC
* With sinkhold=1 a 1 F bench capacitor pins the output-stage sink's gate, so
* the loop is measured without the path from pgate through the sink's bias.
csinkhold xamp.sink 0 {1e-18 + sinkhold}

* starting point
* The npn13G2 thermal nodes start at zero rise. Without this the operating point
* fails at typical and fast, because the self-heating model gets NaN during the
* first iterations.
.nodeset v(xcore.xq1.t)=0 v(xcore.xq8nw.t)=0 v(xcore.xq8n.t)=0 v(xcore.xq8ne.t)=0
+ v(xcore.xq8w.t)=0 v(xcore.xq8e.t)=0 v(xcore.xq8sw.t)=0 v(xcore.xq8s.t)=0 v(xcore.xq8se.t)=0

* Tian probes
* The voltage probe of the driver under test carries the injection; the other
* probe stays a plain wire.
vtmain pamp pgate dc 0 ac 0
vthold phold hmid dc 0 ac 0

* hold amplifier cut at AC
* With holdopen=1 a 1 GH bench inductor leaves the DC point alone and takes
* the hold amplifier out of the normal loop from 10 Hz up.
lhold hmid pgate {1e-12 + holdopen*1e9}
itest pgate 0 dc 0 ac 0

.control
set num_threads=1

* normal mode, probe at the amplifier output
op
let pgate_v = v(pgate)
echo "pgate_v = $&pgate_v"
let sink_v = v(xamp.sink)
echo "sink_v = $&sink_v"
alter vtmain ac=1
alter itest ac=0
ac dec 20 10 1e9
let va1 = v(pgate)
let vi1 = i(vtmain)
alter vtmain ac=0
alter itest ac=1
ac dec 20 10 1e9
let va2 = v(pgate)
let vi2 = i(vtmain)
let tmain = (2*(ac1.va1*vi2 - ac1.vi1*va2) - ac1.va1 + vi2)/(2*(ac1.vi1*va2 - ac1.va1*vi2) + ac1.va1 - vi2 + 1)
let gmain = db(tmain)
let pmain = 180/pi*cph(tmain)
meas ac fc_main when gmain=0 fall=1
meas ac ph_main find pmain at=$&fc_main
meas ac dc_main find gmain at=10
* Take each margin as the distance of the loop's phase from -180 deg, because
* cph can start a whole turn away.
let pm_main = ph_main - 360*floor((ph_main + 180)/360)
let pm_main = 180 - abs(pm_main)
echo "pm_main_deg = $&pm_main"
set pm_main_value = "$&pm_main"
echo "crossover_main_hz = $&fc_main"
echo "loop_gain_main_db = $&dc_main"

* main loop's Bode curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_bode.txt gmain pmain

* calibration mode, the hold amplifier alone, probe at its output
alter vtmain ac=0
alter itest ac=0
alterparam calmode=1
reset
op
alter vthold ac=1
alter itest ac=0
ac dec 20 10 1e9
let vh1 = v(pgate)
let ih1 = i(vthold)
alter vthold ac=0
alter itest ac=1
ac dec 20 10 1e9
let vh2 = v(pgate)
let ih2 = i(vthold)
let thold = (2*(ac3.vh1*ih2 - ac3.ih1*vh2) - ac3.vh1 + ih2)/(2*(ac3.ih1*vh2 - ac3.vh1*ih2) + ac3.vh1 - ih2 + 1)
let ghold = db(thold)
let phold = 180/pi*cph(thold)
meas ac fc_hold when ghold=0 fall=1
meas ac ph_hold find phold at=$&fc_hold
meas ac dc_hold find ghold at=10
let pm_hold = ph_hold - 360*floor((ph_hold + 180)/360)
let pm_hold = 180 - abs(pm_hold)
echo "pm_hold_deg = $&pm_hold"
echo "crossover_hold_hz = $&fc_hold"
echo "loop_gain_hold_db = $&dc_hold"
set pm_hold_value = "$&pm_hold"

* normal mode with the sink's gate held
alter vthold ac=0
alter itest ac=0
alterparam calmode=0
alterparam sinkhold=1
reset
op
alter vtmain ac=1
alter itest ac=0
ac dec 20 10 1e9
let vs1 = v(pgate)
let is1 = i(vtmain)
alter vtmain ac=0
alter itest ac=1
ac dec 20 10 1e9
let vs2 = v(pgate)
let is2 = i(vtmain)
let tsink = (2*(ac5.vs1*is2 - ac5.is1*vs2) - ac5.vs1 + is2)/(2*(ac5.is1*vs2 - ac5.vs1*is2) + ac5.vs1 - is2 + 1)
let gsink = db(tsink)
let psink = 180/pi*cph(tsink)
meas ac fc_sink when gsink=0 fall=1
meas ac ph_sink find psink at=$&fc_sink
let pm_sink = ph_sink - 360*floor((ph_sink + 180)/360)
let pm_sink = 180 - abs(pm_sink)
echo "pm_sink_held_deg = $&pm_sink"
echo "crossover_sink_held_hz = $&fc_sink"

* normal mode with the hold amplifier cut
alter vtmain ac=0
alter itest ac=0
alterparam sinkhold=0
alterparam holdopen=1
reset
op
alter vtmain ac=1
alter itest ac=0
ac dec 20 10 1e9
let vo1 = v(pgate)
let io1 = i(vtmain)
alter vtmain ac=0
alter itest ac=1
ac dec 20 10 1e9
let vo2 = v(pgate)
let io2 = i(vtmain)
let topen = (2*(ac7.vo1*io2 - ac7.io1*vo2) - ac7.vo1 + io2)/(2*(ac7.io1*vo2 - ac7.vo1*io2) + ac7.vo1 - io2 + 1)
let gopen = db(topen)
meas ac dc_open find gopen at=10
echo "loop_gain_main_hold_cut_db = $&dc_open"

* figure
* The lower of the two margins is the loop's figure, because the hold loop
* runs through every search.
let pm_first = $pm_main_value
let pm_second = $pm_hold_value
let phase_margin_deg = pm_first*(pm_first le pm_second) + pm_second*(pm_first gt pm_second)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
