MOLT core forced by an ideal amplifier
.include sg13g2_stdcell.spice

* supply and temperature
vs vdd 0 {vdd}
bt tk 0 v=temper

* blocks of the sensor in normal mode
xcore vdd 0 pgate va vb ibias vcas molt_core
xswitch vdd 0 va vb inp inn cmp cal calb molt_cal_switches
xhold vdd 0 va vb pgate molt_hold
xtrimbias vdd 0 pgate ibias tbias ctat molt_trim_bias
xstart vdd 0 pgate sense molt_startup
xout vdd 0 pgate vcas ptat_out molt_output
vctat ctat ptat_out 0
vcal cal 0 0
vcalb calb 0 {vdd}

* amplifier as a load only
* molt_amp stays in place for its bias diode on ibias, its DAC sink on tbias and
* its input pins, and drives a spare node. Code 64.
vhi hi 0 {vdd}
vlo lo 0 0
xamp vdd 0 inp inn spare ibias tbias lo hi lo hi lo lo lo lo lo lo hi hi hi hi hi hi hi lo cmp molt_amp
rspare spare 0 1meg

* ideal forcing amplifier
* pgate rises when vb rises above va, as with molt_amp, and stays within the
* supply, because beyond it the kit's PMOS conducts again and the loop found a
* second balance with pgate near 7 V.
bforce pgate 0 v={vdd/2} + {vdd/2}*tanh(2e6/{vdd}*(v(inp) - v(inn)))

* ideal resistor strings, R1 and R_out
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

* starting point on the running state
.nodeset v(pgate)={vdd-0.6} v(xtrimbias.vq)=0.70 v(xtrimbias.ve)=0.70
* The npn13G2 thermal nodes start cool. From their own first guess the
* operating point stopped at 55 C in a NaN of the self-heating model.
.nodeset v(xcore.xq1.t)=0 v(xcore.xq8nw.t)=0 v(xcore.xq8n.t)=0 v(xcore.xq8ne.t)=0 v(xcore.xq8w.t)=0 v(xcore.xq8e.t)=0 v(xcore.xq8sw.t)=0 v(xcore.xq8s.t)=0 v(xcore.xq8se.t)=0

.control
option reltol=1e-6
op
let dvbe = v(va) - v(xcore.ne)
let vr1 = v(vb) - v(xcore.ne)
let vin = v(inp) - v(inn)
let r1 = v(r1top)/5e-6
let rout = v(routtop)/5e-6
let ictat = i(vctat)
echo "vptat_v = $&v(ptat_out)"
echo "pgate_v = $&v(pgate)"
echo "va_v = $&v(va)"
echo "dvbe_v = $&dvbe"
echo "vr1_v = $&vr1"
echo "vin_v = $&vin"
echo "r1_ohm = $&r1"
echo "rout_ohm = $&rout"
echo "ictat_a = $&ictat"

.endc
.end
