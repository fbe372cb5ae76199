* MOLT hold amplifier

.subckt molt_hold vdd vss va vb pgate

* bias branch
* A quarter of a core mirror device over four times its degeneration gives
* about 1.25 uA
xrbias hs vdd vss rppd w=0.5u l=160u b=0
xpbias hb pgate hs vdd sg13_lv_pmos w=12u l=3u ng=2
xnbias hb hb vss vss sg13_lv_nmos w=2u l=4u

* tail, twice the bias branch
xntail tail hb vss vss sg13_lv_nmos w=4u l=4u

* input pair
* pgate must rise when vb rises above va, so vb drives the mirror's diode side
xnin_b hd vb tail vss sg13_lv_nmos w=4u l=2u
xnin_a pgate va tail vss sg13_lv_nmos w=4u l=2u

* mirror load
* Narrow enough that the hold loop rests within about 1 mV of input offset at
* the core's pgate level. The load takes no degeneration. With a degenerated load of the
* bias branch's density the amplifier also rests with pgate near 0.2 V and
* both inputs in triode, because the load can then source no more than the
* tail sinks.
xpload_d hd hd vdd vdd sg13_lv_pmos w=3u l=3u ng=1
xpload_o pgate hd vdd vdd sg13_lv_pmos w=3u l=3u ng=1

xchd hd vss cparasitic c=5f
.ends molt_hold
