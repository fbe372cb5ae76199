MOLT closed loop at one trim code
.include sg13g2_stdcell.spice
.param code=64

* supply and temperature
vs vdd 0 {vdd}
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
xtrimbias vdd 0 pgate ibias tbias ctat molt_trim_bias
vctat ctat ptat_out 0
xstart vdd 0 pgate sense molt_startup
xout vdd 0 pgate vcas ptat_out molt_output
xcomp comp cmp vdd 0 sg13g2_inv_1
xcpgate pgate 0 cparasitic c=30f

* R1 and R_out, each on its own from an ideal current
ir1 0 r1top 5u
xr1a r1top r1b 0 rppd w=2u l=20u b=0
xr1b r1b r1c 0 rppd w=2u l=20u b=0
xr1c r1c r1d 0 rppd w=2u l=20u b=0
xr1d r1d 0 0 rppd w=2u l=20u b=0
irout 0 routtop 5u
xrout1 routtop ro2 0 rppd w=2u l=20u b=0
xrout2 ro2 ro3 0 rppd w=2u l=20u b=0
xrout3 ro3 ro4 0 rppd w=2u l=20u b=0
xrout4 ro4 ro5 0 rppd w=2u l=20u b=0
xrout5 ro5 ro6 0 rppd w=2u l=20u b=0
xrout6 ro6 ro7 0 rppd w=2u l=20u b=0
xrout7 ro7 ro8 0 rppd w=2u l=20u b=0
xrout8 ro8 ro9 0 rppd w=2u l=20u b=0
xrout9 ro9 ro10 0 rppd w=2u l=20u b=0
xrout10 ro10 ro11 0 rppd w=2u l=20u b=0
xrout11 ro11 ro12 0 rppd w=2u l=20u b=0
xrout12 ro12 ro13 0 rppd w=2u l=20u b=0
xrout13 ro13 ro14 0 rppd w=2u l=20u b=0
xrout14 ro14 ro15 0 rppd w=2u l=20u b=0
xrout15 ro15 ro16 0 rppd w=2u l=20u b=0
xrout16 ro16 ro17 0 rppd w=2u l=20u b=0
xrout17 ro17 ro18 0 rppd w=2u l=20u b=0
xrout18 ro18 ro19 0 rppd w=2u l=20u b=0
xrout19 ro19 ro20 0 rppd w=2u l=20u b=0
xrout20 ro20 ro21 0 rppd w=2u l=20u b=0
xrout21 ro21 ro22 0 rppd w=2u l=20u b=0
xrout22 ro22 ro23 0 rppd w=2u l=20u b=0
xrout23 ro23 ro24 0 rppd w=2u l=20u b=0
xrout24 ro24 ro25 0 rppd w=2u l=20u b=0
xrout25 ro25 ro26 0 rppd w=2u l=20u b=0
xrout26 ro26 ro27 0 rppd w=2u l=20u b=0
xrout27 ro27 ro28 0 rppd w=2u l=20u b=0
xrout28 ro28 ro29 0 rppd w=2u l=20u b=0
xrout29 ro29 ro30 0 rppd w=2u l=20u b=0
xrout30 ro30 ro31 0 rppd w=2u l=20u b=0
xrout31 ro31 ro32 0 rppd w=2u l=20u b=0
xrout32 ro32 ro33 0 rppd w=2u l=20u b=0
xrout33 ro33 0 0 rppd w=2u l=20u b=0

* starting point
* The npn13G2 thermal nodes start at zero rise, as in the loop bench.
.nodeset v(va)=0.70 v(vb)=0.70 v(xcore.ne)=0.645
.nodeset v(xcore.xq1.t)=0 v(xcore.xq8nw.t)=0 v(xcore.xq8n.t)=0 v(xcore.xq8ne.t)=0 v(xcore.xq8w.t)=0 v(xcore.xq8e.t)=0 v(xcore.xq8sw.t)=0 v(xcore.xq8s.t)=0 v(xcore.xq8se.t)=0

.control
option reltol=1e-6 rshunt=1e12
op
let vin = v(inp) - v(inn)
let dvbe = v(va) - v(xcore.ne)
let vr1 = v(vb) - v(xcore.ne)
let r1 = v(r1top)/5e-6
let rout = v(routtop)/5e-6
let ictat = i(vctat)
echo "vptat_v = $&v(ptat_out)"
echo "pgate_v = $&v(pgate)"
echo "vin_v = $&vin"
echo "dvbe_v = $&dvbe"
echo "vr1_v = $&vr1"
echo "r1_ohm = $&r1"
echo "rout_ohm = $&rout"
echo "ictat_a = $&ictat"
.endc
.end
