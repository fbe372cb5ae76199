amplifier in comparator mode after a large trial
.include sg13g2_stdcell.spice

* supply and temperature
vs vdd 0 {vdd}
bt tk 0 v=temper

* core operating point
* The hold amplifier's pgate is stood in by a PTAT-fed core PMOS diode.
bibias vdd ibias i=5u*(temper+273.15)/300.15
* The input level follows the core's Vbe as a source. A bench npn13G2 diode
* in its place stopped the operating point of the balance sweeps at ss and 0 C.
bvbe vbe 0 v=0.75 - 1.85e-3*temper
bpgate pgate 0 i=5u*(temper+273.15)/300.15
xrhold vdd shold 0 rppd w=2u l=160u b=0
xhold pgate pgate shold vdd sg13_lv_pmos w=48u l=3u ng=8

* trim DAC bias
xtrimbias vdd 0 pgate ibias tbias drain molt_trim_bias

* pgate load
vdrain drain 0 0.7
xrla vdd sla 0 rppd w=2u l=160u b=0
xrlb vdd slb 0 rppd w=2u l=160u b=0
xrlc vdd slc 0 rppd w=2u l=160u b=0
xrls vdd sls 0 rppd w=0.5u l=400u b=0
xla drain pgate sla vdd sg13_lv_pmos w=48u l=3u ng=8
xlb drain pgate slb vdd sg13_lv_pmos w=48u l=3u ng=8
xlc drain pgate slc vdd sg13_lv_pmos w=48u l=3u ng=8
xls drain pgate sls vdd sg13_lv_pmos w=4.8u l=3u ng=1
xlh pgate 0 cparasitic c=100f

* trial inputs
* trial1 up to the edge at 2 us, then trial2, as the SAR moves the code there.
.param trial1=-3.2m trial2=0.05m
.param margin_uv=50
bmargin margin 0 v={margin_uv*1e-6}
vdiff inp vbe dc 0 pwl(0 {trial1} 2u {trial1} 2.001u {trial2})
vinn inn vbe 0

* clock and equalize
* clk is high from 1 to 1.5 us and from 2 to 2.5 us. eq follows clk through kit
* cells, and comp is read at the rising edges at 2 and 3 us.
vclk clkpwl 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0 3u 0 3.001u {vdd} 3.5u {vdd})
vclkoff clkraw clkpwl 0
xbeq eq clkraw vdd 0 sg13g2_buf_1
xieq eqb clkraw vdd 0 sg13g2_inv_1

* calibration mode at code 64
vcal cal 0 {vdd}
vcalb calb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 {vdd}
vtb0 tb0 0 {vdd}
vtb1 tb1 0 {vdd}
vtb2 tb2 0 {vdd}
vtb3 tb3 0 {vdd}
vtb4 tb4 0 {vdd}
vtb5 tb5 0 {vdd}
vtb6 tb6 0 0

* pgate clamp
* Open (1 TOhm) except in the closed-loop balance, where it holds pgate at its
* level with the output stage off and carries the output stage's current.
vpgref pgref 0 0.6
vclamp pgclamp pgref 0
rclamp pgate pgclamp 1e12
* cmp pull-down, as in the calibration switches, for the same operating points
rcmp cmp 0 1e12
xamp vdd 0 inp inn pgate ibias tbias cal calb eq eqb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 cmp molt_amp

* decision chain
xinv comp cmp vdd 0 sg13g2_inv_1
xload sample comp vdd 0 sg13g2_buf_1

* first guess for the trim bias's diode
* Without it, and without 1 TOhm from every node to ground (rshunt), an operating
* point after a reset still stopped now and then in that npn13G2 at 0 C. The
* guess is its level at 0 C. The operating points run at reltol=1e-4, which
* moved the step by less than 0.1 %, and rshunt loads no node by more than 1.4 pA.
.nodeset v(xtrimbias.vq)=0.70 v(xtrimbias.ve)=0.70

.control
option method=gear reltol=1e-4
save v(comp) v(cmp) v(xamp.y) v(xamp.x) v(vdd) v(tk)

* comparator threshold
* Each run holds one input for both trials, and the decision at 3 us splits
* the range. comp high means the input lies below the threshold. Control
* variables carry the bounds, because every run starts a new plot.
set low = -0.5e-3
set high = 0.5e-3
let step = 0
while step lt 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam trial1 = $middle
  alterparam trial2 = $middle
  reset
  tran 2n 3u 0 5n
  meas tran comp_mid find v(comp) at=2.999u
  let vdd_half = v(vdd)[0]/2
  set half = "$&vdd_half"
  if comp_mid gt $half
    set low = $middle
  else
    set high = $middle
  end
  let step = step + 1
end
let threshold = ($low + $high)/2
set threshold_trial = "$&threshold"
let threshold_uv = threshold*1e6
echo "threshold_uv = $&threshold_uv"

* decide a small trial after a large one, both ways
* The small trial lies margin_uv beyond the threshold.
let margin = v(margin)[0]
let above = threshold + margin
let below = threshold - margin
set above = "$&above"
set below = "$&below"
alterparam trial1 = -3.2e-3
alterparam trial2 = $above
reset
tran 2n 3u 0 5n
meas tran comp_1 find v(comp) at=1.999u
meas tran comp_2 find v(comp) at=2.999u
let comp_ok_1 = comp_1 gt $half
let comp_ok_2 = comp_2 le $half
echo "comp_ok_1 = $&comp_ok_1"
echo "comp_ok_2 = $&comp_ok_2"
alterparam trial1 = 3.2e-3
alterparam trial2 = $below
reset
tran 2n 3u 0 5n
meas tran comp_3 find v(comp) at=1.999u
meas tran comp_4 find v(comp) at=2.999u
let comp_ok_3 = comp_3 le $half
let comp_ok_4 = comp_4 gt $half
echo "comp_ok_3 = $&comp_ok_3"
echo "comp_ok_4 = $&comp_ok_4"

* find the balance at a few codes
* eq is held low. The input that brings y to x is interpolated from two operating
* points 0.2 mV either side of the expected balance, where the first stage is
* linear. Each point is a fresh operating point after a reset, because started
* from the last transient or sweep point ngspice stopped in an npn13G2 diode at
* ss and 0 C.
let vdd_level = v(vdd)[0]
set vh = $&vdd_level
let clk_low = -$vh
set clk_low = "$&clk_low"
foreach code 0 1 63 64 126 127
    let centre = (128 - 2*$code)*0.05m
    let start = centre - 0.2m
    let stop = centre + 0.2m
    set start = "$&start"
    set stop = "$&stop"
    let level = (floor($code/1) - 2*floor($code/2))*$vh
    set on0 = "$&level"
    let level = $vh - level
    set off0 = "$&level"
    let level = (floor($code/2) - 2*floor($code/4))*$vh
    set on1 = "$&level"
    let level = $vh - level
    set off1 = "$&level"
    let level = (floor($code/4) - 2*floor($code/8))*$vh
    set on2 = "$&level"
    let level = $vh - level
    set off2 = "$&level"
    let level = (floor($code/8) - 2*floor($code/16))*$vh
    set on3 = "$&level"
    let level = $vh - level
    set off3 = "$&level"
    let level = (floor($code/16) - 2*floor($code/32))*$vh
    set on4 = "$&level"
    let level = $vh - level
    set off4 = "$&level"
    let level = (floor($code/32) - 2*floor($code/64))*$vh
    set on5 = "$&level"
    let level = $vh - level
    set off5 = "$&level"
    let level = (floor($code/64) - 2*floor($code/128))*$vh
    set on6 = "$&level"
    let level = $vh - level
    set off6 = "$&level"
    foreach side 0 1
        reset
        option reltol=1e-4 rshunt=1e12
        alter @vclkoff[dc] = $clk_low
        alter @vt0[dc] = $on0
        alter @vtb0[dc] = $off0
        alter @vt1[dc] = $on1
        alter @vtb1[dc] = $off1
        alter @vt2[dc] = $on2
        alter @vtb2[dc] = $off2
        alter @vt3[dc] = $on3
        alter @vtb3[dc] = $off3
        alter @vt4[dc] = $on4
        alter @vtb4[dc] = $off4
        alter @vt5[dc] = $on5
        alter @vtb5[dc] = $off5
        alter @vt6[dc] = $on6
        alter @vtb6[dc] = $off6
        let value = $start + $side*0.4m
        alter @vdiff[dc] = $&value
        op
        let error = v(xamp.y) - v(xamp.x)
        set error$side = "$&error"
    end
    let balance = $start - $error0*($stop - $start)/($error1 - $error0)
    set balance$code = "$&balance"
end
let step_low = 1e3*($balance0 - $balance1)
let dac_step_mv = 1e3*($balance63 - $balance64)
let step_high = 1e3*($balance126 - $balance127)
let span = 1e3*($balance0 - $balance127)/127
let dac_span_mv = 1e3*($balance0 - $balance127)/2
let balance_64 = 1e6*$balance64
echo "dac_step_mv = $&dac_step_mv"
echo "dac_span_mv = $&dac_span_mv"
echo "dac_step_low_mv = $&step_low"
echo "dac_step_high_mv = $&step_high"
echo "dac_mean_step_mv = $&span"
echo "balance_64_uv = $&balance_64"

* find the comparator threshold at code 64
* The static threshold is interpolated from 5 uV steps. A finer sweep stalls in the
* operating point at the comparator's trip at ss and 0 C.
reset
option reltol=1e-4 rshunt=1e12
alter @vclkoff[dc] = $clk_low
alter @vt0[dc] = 0
alter @vtb0[dc] = $vh
alter @vt1[dc] = 0
alter @vtb1[dc] = $vh
alter @vt2[dc] = 0
alter @vtb2[dc] = $vh
alter @vt3[dc] = 0
alter @vtb3[dc] = $vh
alter @vt4[dc] = 0
alter @vtb4[dc] = $vh
alter @vt5[dc] = 0
alter @vtb5[dc] = $vh
alter @vt6[dc] = $vh
alter @vtb6[dc] = 0
dc vdiff -300u 300u 5u
meas dc threshold when v(comp)=$half fall=1
let threshold_64 = 1e6*threshold
echo "threshold_64_uv = $&threshold_64"

* centre of the decision window
* The search ends on the last code whose trial still reads rise, taken here from
* the threshold at code 64 and the step. At that code the trial threshold is
* bisected again and the closed-loop balance is swept, and the window, one step
* wide, is centred when the threshold lies half a step above the balance.
let step_v = $balance63 - $balance64
set step_v = "$&step_v"
let code_end = floor(64 + $threshold_trial/$step_v)
set code_end = "$&code_end"
echo "code_end = $code_end"
let level = (floor($code_end/1) - 2*floor($code_end/2))*$vh
set on0 = "$&level"
let level = $vh - level
set off0 = "$&level"
let level = (floor($code_end/2) - 2*floor($code_end/4))*$vh
set on1 = "$&level"
let level = $vh - level
set off1 = "$&level"
let level = (floor($code_end/4) - 2*floor($code_end/8))*$vh
set on2 = "$&level"
let level = $vh - level
set off2 = "$&level"
let level = (floor($code_end/8) - 2*floor($code_end/16))*$vh
set on3 = "$&level"
let level = $vh - level
set off3 = "$&level"
let level = (floor($code_end/16) - 2*floor($code_end/32))*$vh
set on4 = "$&level"
let level = $vh - level
set off4 = "$&level"
let level = (floor($code_end/32) - 2*floor($code_end/64))*$vh
set on5 = "$&level"
let level = $vh - level
set off5 = "$&level"
let level = (floor($code_end/64) - 2*floor($code_end/128))*$vh
set on6 = "$&level"
let level = $vh - level
set off6 = "$&level"

* bisect the trial level at that code
* At code 64 the first threshold is reused, to save ten transients.
if code_end = 64
  set threshold_end = "$threshold_trial"
else
  let bound = $threshold_trial - ($code_end - 64)*$step_v - 0.3e-3
  set low = "$&bound"
  let bound = bound + 0.6e-3
  set high = "$&bound"
  repeat 10
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam trial1 = $middle
    alterparam trial2 = $middle
    reset
    alter @vt0[dc] = $on0
    alter @vtb0[dc] = $off0
    alter @vt1[dc] = $on1
    alter @vtb1[dc] = $off1
    alter @vt2[dc] = $on2
    alter @vtb2[dc] = $off2
    alter @vt3[dc] = $on3
    alter @vtb3[dc] = $off3
    alter @vt4[dc] = $on4
    alter @vtb4[dc] = $off4
    alter @vt5[dc] = $on5
    alter @vtb5[dc] = $off5
    alter @vt6[dc] = $on6
    alter @vtb6[dc] = $off6
    tran 2n 3u 0 5n
    meas tran comp_end find v(comp) at=2.999u
    if comp_end gt $half
      set low = $middle
    else
      set high = $middle
    end
  end
  let threshold_end = ($low + $high)/2
  set threshold_end = "$&threshold_end"
end
let threshold_end_uv = 1e6*$threshold_end
echo "threshold_end_uv = $&threshold_end_uv"

* closed-loop balance at that code
* pgate is found with the output stage off and then clamped there, so the
* clamp carries the output stage's net current, and the input is swept through
* the point where it is zero.
reset
option reltol=1e-4 rshunt=1e12
alter @vclkoff[dc] = $clk_low
alter @vt0[dc] = $on0
alter @vtb0[dc] = $off0
alter @vt1[dc] = $on1
alter @vtb1[dc] = $off1
alter @vt2[dc] = $on2
alter @vtb2[dc] = $off2
alter @vt3[dc] = $on3
alter @vtb3[dc] = $off3
alter @vt4[dc] = $on4
alter @vtb4[dc] = $off4
alter @vt5[dc] = $on5
alter @vtb5[dc] = $off5
alter @vt6[dc] = $on6
alter @vtb6[dc] = $off6
op
let level = v(pgate)
set pgate_level = "$&level"
echo "pgate_level = $pgate_level"
let bound = $threshold_end + 0.3e-3
set start = "$&bound"
let bound = $threshold_end - 0.4e-3
set stop = "$&bound"
reset
option reltol=1e-4 rshunt=1e12
alter @vclkoff[dc] = $clk_low
alter @vcal[dc] = 0
alter @vcalb[dc] = $vh
alter @vpgref[dc] = $pgate_level
alter rclamp resistance = 1
alter rcmp resistance = 1e4
alter @vt0[dc] = $on0
alter @vtb0[dc] = $off0
alter @vt1[dc] = $on1
alter @vtb1[dc] = $off1
alter @vt2[dc] = $on2
alter @vtb2[dc] = $off2
alter @vt3[dc] = $on3
alter @vtb3[dc] = $off3
alter @vt4[dc] = $on4
alter @vtb4[dc] = $off4
alter @vt5[dc] = $on5
alter @vtb5[dc] = $off5
alter @vt6[dc] = $on6
alter @vtb6[dc] = $off6
dc vdiff $start $stop -5u
meas dc balance_closed when i(vclamp)=0 cross=1
let balance_closed_uv = 1e6*balance_closed
echo "balance_closed_uv = $&balance_closed_uv"
let window_centre_mv = 1e3*(balance_closed - $threshold_end + $step_v/2)
echo "window_centre_mv = $&window_centre_mv"
.endc
.end
