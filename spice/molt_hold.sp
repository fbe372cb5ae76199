* MOLT hold amplifier

.subckt molt_hold vdd vss va vb pgate

* bias branch
* One core-sized PMOS finger at a quarter of Mp_a's width gives about 1.25 uA
xpbias hb pgate vdd vdd sg13_lv_pmos w=6u l=3u
xnbias hb hb vss vss sg13_lv_nmos w=2u l=4u

* tail, twice the bias branch
xntail tail hb vss vss sg13_lv_nmos w=4u l=4u

* input pair
* pgate must rise when vb rises above va, so vb drives the mirror's diode side
xnin_b hd vb tail vss sg13_lv_nmos w=4u l=2u
xnin_a pgate va tail vss sg13_lv_nmos w=4u l=2u

* mirror load
* Same current density as the core PMOS, so the balanced output sits at the
* core's own pgate level
xpload_d hd hd vdd vdd sg13_lv_pmos w=6u l=3u
xpload_o pgate hd vdd vdd sg13_lv_pmos w=6u l=3u

xchd hd vss cparasitic c=5f
.ends molt_hold
