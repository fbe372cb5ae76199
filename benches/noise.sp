MOLT output noise in the closed loop
.include sg13g2_stdcell.spice
.param code=64

* supply and temperature
* The supply is the noise analysis's input. Without an AC value on it the
* noise analysis stopped in its operating point.
vs vdd 0 dc {vdd} ac 1
bt tk 0 v=temper

* normal mode
vcal cal 0 0
vcalb calb 0 {vdd}
veq eq 0 0
veqb eqb 0 {vdd}

* trim code
vt0 t0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vtb0 tb0 0 {vdd - vdd*(floor(code/1) - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtb1 tb1 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtb2 tb2 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtb3 tb3 0 {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtb4 tb4 0 {vdd - vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtb5 tb5 0 {vdd - vdd*(floor(code/32) - 2*floor(code/64))}
vt6 t6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vtb6 tb6 0 {vdd - vdd*(floor(code/64) - 2*floor(code/128))}

* loop, wired as in molt.sp
xcore vdd 0 pgate va vb ibias vcas molt_core
xamp vdd 0 inp inn pgate ibias tbias cal calb eq eqb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 cmp molt_amp
xswitch vdd 0 va vb inp inn cmp cal calb molt_cal_switches
xhold vdd 0 va vb pgate molt_hold
xtrimbias vdd 0 pgate ibias tbias ptat_out molt_trim_bias
xstart vdd 0 pgate sense molt_startup
xout vdd 0 pgate vcas ptat_out molt_output
xcomp comp cmp vdd 0 sg13g2_inv_1
xcpgate pgate 0 cparasitic c=30f

* ADC front end in track mode
* The kit transmission gate held on and the 2 pF cap_cmim of the sensor bench.
vtrack track 0 {vdd}
vtrackb trackb 0 0
xnadc ptat_out track adc 0 sg13_lv_nmos w=1u l=0.13u
xpadc ptat_out trackb adc vdd sg13_lv_pmos w=1u l=0.13u
xcadc adc 0 cap_cmim w=36.5u l=36.5u

* starting point
* The npn13G2 thermal nodes start at zero rise, as in the loop bench.
.nodeset v(xcore.xq1.t)=0 v(xcore.xq8nw.t)=0 v(xcore.xq8n.t)=0 v(xcore.xq8ne.t)=0 v(xcore.xq8w.t)=0 v(xcore.xq8e.t)=0 v(xcore.xq8sw.t)=0 v(xcore.xq8s.t)=0 v(xcore.xq8se.t)=0

.control
option reltol=1e-6
op
echo "vptat_v = $&v(ptat_out)"

* output noise density at the sampling capacitor
* ngspice's own integral over the analysis range is printed beside the
* density, which the model integrates over its chosen band.
noise v(adc) vs dec 20 1 1e9
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let total_uv = 1e6*onoise_total
echo "noise_total_uv = $&total_uv"
.endc
.end
