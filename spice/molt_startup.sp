* MOLT start-up

.subckt molt_startup vdd vss pgate sense

* reference for the sink
* A stack of four long PMOS with the gate on vss sets about 0.26 uA at tt
* with no help from the loop, so the sink exists in the dead state
xpref1 pr1 vss vdd vdd sg13_lv_pmos w=0.3u l=10u
xpref2 pr2 vss pr1 vdd sg13_lv_pmos w=0.3u l=10u
xpref3 pr3 vss pr2 vdd sg13_lv_pmos w=0.3u l=10u
xpref4 nref vss pr3 vdd sg13_lv_pmos w=0.3u l=10u
xnref nref nref vss vss sg13_lv_nmos w=1.5u l=10u

* current sense
* A tenth of Mp_a with ten times its degeneration (0.5 uA at 27 C) against a
* fifth of the reference (about 50 nA), so sense goes high once the core passes
* about 20 % of its current
xrsense ss vdd vss rppd w=0.5u l=400u b=0
xpsense sense pgate ss vdd sg13_lv_pmos w=4.8u l=3u
xnsink sense nref vss vss sg13_lv_nmos w=0.3u l=10u

* kick inverter, long channel to keep its crossing current small
xpkick kick sense vdd vdd sg13_lv_pmos w=0.3u l=1u
xnkick kick sense vss vss sg13_lv_nmos w=0.3u l=1u

* pgate pull-down, on only while the core current is low
* A gentle pull: the first 1u/0.5u device dragged pgate by 0.4 V in 30 ns
* during the supply ramp, and the npn13G2 then stopped the simulation in
* mismatch samples. 0.3u/2u starts the core as fast (startup bench).
xnpull pgate kick vss vss sg13_lv_nmos w=0.3u l=2u

xcsense sense vss cparasitic c=5f
.ends molt_startup
