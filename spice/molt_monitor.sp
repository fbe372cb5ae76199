* MOLT regulation monitor

.subckt molt_monitor vdd vss va vb pgate ibias ok

* tail
* A quarter finger of the amplifier's bias diode, about 0.25 uA at 27 C
xntail tail ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* input pair
* 48 um2 each for about 0.8 mV of offset sigma, wide for weak inversion
xnin_a da va tail vss sg13_lv_nmos w=12u l=4u ng=2
xnin_b db vb tail vss sg13_lv_nmos w=12u l=4u ng=2

* pair loads and their copies
xpd_a da da vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xpd_b db db vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xpc_ah oh da vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xpc_bl ol db vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xpc_an na da vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xpc_bn nb db vdd vdd sg13_lv_pmos w=8u l=4u ng=8

* current comparators
* Each side's copy is set against 7/6 of the other side's, so oh rises only
* once va sits about 6 mV above vb at 27 C, and ol for the reverse. Both rest at vss
* while the loop regulates, which keeps the decision clean at 0.8 V of supply,
* where a comparator resting near vdd could no longer swing.
xnd_a na na vss vss sg13_lv_nmos w=3u l=4u ng=6
xnd_b nb nb vss vss sg13_lv_nmos w=3u l=4u ng=6
xns_bh oh nb vss vss sg13_lv_nmos w=3.5u l=4u ng=7
xns_al ol na vss vss sg13_lv_nmos w=3.5u l=4u ng=7

* either side pulls quiet low against a copy of one pair side
* The pull-downs are long, because oh and ol rest 60 to 80 mV above vss and
* a short device leaks past the copy at ff and 105 C.
xnf_h quiet oh vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xnf_l quiet ol vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xpquiet quiet da vdd vdd sg13_lv_pmos w=8u l=4u ng=8

* amplifier output near vss
* In a brown-out the amplifier pulls pgate towards vss to hold the core's
* current. The stack on pgate sinks against a copy of one pair side and lets
* rail rise once pgate falls below about 0.38 to 0.42 V, while pgate rests at
* 0.49 V or more in regulation at 1.08 V. The trip holds over temperature,
* because the copy grows with the die's temperature as the NMOS threshold
* falls.
* Two 10 um fingers in series make the 20 um length that sets the trip. At
* 40 um it tripped at 1.08 V at ss, 105 C, and at 10 um it came within 10 mV
* of pgate's level in a dip at ff, 105 C.
xprail rail da vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xnrail1 rail pgate srail vss sg13_lv_nmos w=0.5u l=10u ng=1
xnrail2 srail pgate vss vss sg13_lv_nmos w=0.5u l=10u ng=1
* the pull-down matches the pair's two
xnf_rail quiet rail vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* supply headroom
* At 0 C this path trips earlier in a slow sag than the rail path, while vdd
* sits less than about 0.2 V (tt) to 0.25 V (ss) above va. Its threshold falls
* with the PMOS Vth as the die warms, so at 105 C only the rail path sees a
* dip to 0.8 V.
* The sense device is wide and short to turn on well below its threshold, and
* its current is bounded by the sink of eight series quarter fingers, about
* 30 nA. That small current makes this path the slow one, 0.6 to 1 us from
* the first edge of a dip to a low ok.
xphead head va vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xnhead1 head ibias sh1 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnhead2 sh1 ibias sh2 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnhead3 sh2 ibias sh3 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnhead4 sh3 ibias sh4 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnhead5 sh4 ibias sh5 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnhead6 sh5 ibias sh6 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnhead7 sh6 ibias sh7 vss sg13_lv_nmos w=0.5u l=4u ng=1
xnhead8 sh7 ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xphi headb head vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xnhi headb head vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xnf_head quiet headb vss vss sg13_lv_nmos w=0.5u l=2u ng=1
* the same gate on vb, so va and vb carry equal loads
xpdummy vdd vb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8

* output, two long-channel inverters to square the edge
xp1 qb quiet vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xn1 qb quiet vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xp2 ok qb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xn2 ok qb vss vss sg13_lv_nmos w=0.5u l=1u ng=1

* wire loads
* va and vb run from the core to the pair
xcva va vss cparasitic c=5f
xcvb vb vss cparasitic c=5f
xcquiet quiet vss cparasitic c=2f
.ends molt_monitor
