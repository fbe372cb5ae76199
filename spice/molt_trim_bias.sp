* MOLT trim DAC bias

.subckt molt_trim_bias vdd vss pgate ibias tbias ctat

* PTAT share
* Ten 0.5u/4u fingers in series off the amplifier's bias diode
xmp1 tbias ibias sp1 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp2 sp1 ibias sp2 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp3 sp2 ibias sp3 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp4 sp3 ibias sp4 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp5 sp4 ibias sp5 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp6 sp5 ibias sp6 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp7 sp6 ibias sp7 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp8 sp7 ibias sp8 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp9 sp8 ibias sp9 vss sg13_lv_nmos w=0.5u l=4u ng=1
xmp10 sp9 ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* Vbe reference
* A tenth of Mp_a with ten times its degeneration into a diode-connected
* npn13G2. The diode dissipates under 1 uW, so its self-heating is turned off;
* that model stopped ngspice's operating point in the comparator bench.
xrq sq vdd vss rppd w=0.5u l=400u b=0
xpq vq pgate sq vdd sg13_lv_pmos w=4.8u l=3u
xq vq vq vss vss npn13G2 Nx=1 selft=0

* Vbe follower
* An NMOS pair forces ve to vq. The diode load sits on the ve side, so with ve
* at 0 V the output pulls vd low and turns xpc on, and the loop needs no
* start-up of its own. Four series fingers off ibias give a tail of about 60 nA.
xnt1 tail ibias st1 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnt2 st1 ibias st2 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnt3 st2 ibias st3 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnt4 st3 ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xna vd vq tail vss sg13_lv_nmos w=2u l=2u ng=1
xnb db ve tail vss sg13_lv_nmos w=2u l=2u ng=1
xpb db db vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpa vd db vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* 1.35 pF on the PMOS gate sets the loop's dominant pole
xcomp vd vdd cap_cmim w=30u l=30u

* start-up clamp
* Conducts while ve or vd lies a threshold below the diode, so the loop starts
* with the core instead of slewing vd on the 60 nA tail (17 us at slow, 0 C).
* It is off once ve follows vq.
xclamp vd vq ve vss sg13_lv_nmos w=0.5u l=4u ng=1

* Vbe over R
* 14 rppd units of 52 kOhm set about 1 uA
xpc ve vd vdd vdd sg13_lv_pmos w=10u l=2u ng=10
xrc1 ve rc1 vss rppd w=0.5u l=100u b=0
xrc2 rc1 rc2 vss rppd w=0.5u l=100u b=0
xrc3 rc2 rc3 vss rppd w=0.5u l=100u b=0
xrc4 rc3 rc4 vss rppd w=0.5u l=100u b=0
xrc5 rc4 rc5 vss rppd w=0.5u l=100u b=0
xrc6 rc5 rc6 vss rppd w=0.5u l=100u b=0
xrc7 rc6 rc7 vss rppd w=0.5u l=100u b=0
xrc8 rc7 rc8 vss rppd w=0.5u l=100u b=0
xrc9 rc8 rc9 vss rppd w=0.5u l=100u b=0
xrc10 rc9 rc10 vss rppd w=0.5u l=100u b=0
xrc11 rc10 rc11 vss rppd w=0.5u l=100u b=0
xrc12 rc11 rc12 vss rppd w=0.5u l=100u b=0
xrc13 rc12 rc13 vss rppd w=0.5u l=100u b=0
xrc14 rc13 vss vss rppd w=0.5u l=100u b=0

* CTAT share
* One finger of xpc's ten, folded into tbias through an NMOS mirror
xpo vo vd vdd vdd sg13_lv_pmos w=1u l=2u
xno vo vo vss vss sg13_lv_nmos w=1u l=4u
xnt tbias vo vss vss sg13_lv_nmos w=1u l=4u

* Vbe share of the output
* Four stages of nine xpc fingers in series copy 0.22 of xpc's Vbe/R current
* into ptat_out, about 18 mV there at 0 C, which cancels the growth of
* delta-Vbe above (kT/q) ln 8 with temperature. Its ratio to the PTAT current
* rests on rppd against rppd, so the rsil sheet plays no part. The 72 um2 of
* gate holds the copy within about 2 % of xpc.
xpx1 cx1 vd vdd vdd sg13_lv_pmos w=9u l=2u ng=9
xpx2 cx2 vd cx1 vdd sg13_lv_pmos w=9u l=2u ng=9
xpx3 cx3 vd cx2 vdd sg13_lv_pmos w=9u l=2u ng=9
xpx4 ctat vd cx3 vdd sg13_lv_pmos w=9u l=2u ng=9

.ends molt_trim_bias
