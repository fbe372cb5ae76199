amplifier open-loop gain at the core operating point
.include sg13g2_stdcell.spice

* supply and temperature
vs vdd 0 {vdd}
vamp vdd vdda 0
bt tk 0 v=temper

* core operating point
* Mp_bias and one core PMOS are stood in by PTAT sources of 5 uA at 27 C.
bibias vdd ibias i=5u*(temper+273.15)/300.15
bvbe vdd vbe i=5u*(temper+273.15)/300.15
xq vbe vbe 0 0 npn13G2 Nx=1 selft=0
* trim DAC bias
* The sink that molt_trim_bias makes, at its level at 27 C; the servo nulls the
* offset that the trim current sets, so its value does not bear on the gain.
itbias tbias 0 130n
btarget target 0 i=5u*(temper+273.15)/300.15
xrtarget vdd starget 0 rppd w=2u l=160u b=0
xtarget target target starget vdd sg13_lv_pmos w=48u l=3u ng=8

* inputs
vin inp vbe dc 0 ac 1
einn inn vbe servo 0 1

* servo on the input offset
* A lossy integrator with its pole near 1e-10 Hz holds pgate at the closed-loop
* level, so the amplifier's own offset is nulled at DC and the servo is open at the
* measuring frequency. Its DC gain is kept at 10, because a larger one stops the
* operating point from converging at ss.
gservo 0 servo pgate target 1n
cservo servo 0 1
rservo servo 0 1e10

* pgate load
* Four core mirror devices, each over one rppd of its degeneration's value, the
* start-up sense device, and 100 fF for the hold amplifier's output and the wiring.
vdrain drain 0 0.7
xrla vdd sla 0 rppd w=2u l=160u b=0
xrlb vdd slb 0 rppd w=2u l=160u b=0
xrlc vdd slc 0 rppd w=2u l=160u b=0
xrld vdd sld 0 rppd w=2u l=160u b=0
xrls vdd sls 0 rppd w=0.5u l=400u b=0
xla drain pgate sla vdd sg13_lv_pmos w=48u l=3u ng=8
xlb drain pgate slb vdd sg13_lv_pmos w=48u l=3u ng=8
xlc drain pgate slc vdd sg13_lv_pmos w=48u l=3u ng=8
xld drain pgate sld vdd sg13_lv_pmos w=48u l=3u ng=8
xls drain pgate sls vdd sg13_lv_pmos w=4.8u l=3u ng=1
xlh pgate 0 cparasitic c=100f

* normal mode at code 64
vcal cal 0 0
vcalb calb 0 {vdd}
veq eq 0 0
veqb eqb 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* starting point
* The diode's self-heating is off (it is negligible at 5 uA), because its thermal
* node diverges from a cold start at ff and 105 C.
.nodeset v(vbe)=0.65 v(servo)=0 v(pgate)={vdd-0.45} v(target)={vdd-0.45}

xamp vdda 0 inp inn pgate ibias tbias cal calb eq eqb lo lo lo lo lo lo hi hi hi hi hi hi hi lo cmp molt_amp

.control
option reltol=1e-6
op
let offset_uv = 1e6*(v(inp)-v(inn))
let idd = 1e6*(i(vamp) + 5e-6*(v(tk)+273.15)/300.15)
echo "pgate_v = $&v(pgate)"
echo "target_v = $&v(target)"
echo "offset_uv = $&offset_uv"
echo "idd_ua = $&idd"
echo "vx_v = $&v(xamp.x)"
echo "vy_v = $&v(xamp.y)"
echo "vtail_v = $&v(xamp.tail)"
ac dec 20 0.01 1e9
let mag = vdb(pgate)
let ph = 180/pi*cph(v(pgate))
meas ac gain_db find mag at=0.1
meas ac gbw_hz when mag=0
meas ac f16 when mag=-4.08
meas ac ph16 find ph when mag=-4.08
meas ac f07 when mag=3.1
meas ac ph07 find ph when mag=3.1
let pm16 = 180 + ph16
let pm07 = 180 + ph07
echo "gain_db = $&gain_db"
echo "gbw_hz = $&gbw_hz"
echo "crossover16_hz = $&f16"
echo "pm16_deg = $&pm16"
echo "crossover07_hz = $&f07"
echo "pm07_deg = $&pm07"
.endc
.end
