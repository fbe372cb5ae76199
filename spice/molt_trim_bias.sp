* MOLT trim DAC bias

.subckt molt_trim_bias vdd vss pgate ibias tbias

* PTAT share
* Ten 0.5u/4u fingers in series off the amplifier's bias diode sink about a
* sixth of the unit bias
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
* A tenth of Mp_a with ten times its degeneration biases the replica npn13G2,
* whose base holds node ve at Vbe
xrq sq vdd vss rppd w=0.5u l=400u b=0
xpq vh pgate sq vdd sg13_lv_pmos w=4.8u l=3u
xq vh ve vss vss npn13G2 Nx=1 selft=0

* Vbe loop
* A narrow long NMOS keeps vh near 0.6 V, so the replica stays out of saturation
xng vd vh vss vss sg13_lv_nmos w=0.5u l=8u
xpd vd vd vdd vdd sg13_lv_pmos w=10u l=2u ng=10
xpc ve vd vdd vdd sg13_lv_pmos w=10u l=2u ng=10
xcomp vh vss cap_cmim w=20u l=20u

* Vbe over R
* 14 rppd units of 52 kOhm set about 1 uA. One unit fewer than the first cut
* lifts the span at slow, 0 C from 6.37 to above 6.4 mV.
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

.ends molt_trim_bias
