* MOLT amplifier
.subckt molt_amp vdd vss inp inn pgate ibias tbias cal calb eq eqb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 cmp

* bias diode and tail
* Fingers of 2u/4u carry 1 uA each, so the finger count sets every ratio off ibias.
xmbias ibias ibias vss vss sg13_lv_nmos w=10u l=4u ng=5
xmtail tail ibias vss vss sg13_lv_nmos w=6u l=4u ng=3

* input pair
* 30 um2 each for 1.0 mV of pair offset sigma, weak inversion for gm/Id near 22.
xm1 x inn tail vss sg13_lv_nmos w=10u l=3u ng=2
xm2 y inp tail vss sg13_lv_nmos w=10u l=3u ng=2

* mirror load
* 40 um2 each, and wide so that Vsg stays low for the pair's Vds at the cold end.
xm3 x x vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm4 y x vdd vdd sg13_lv_pmos w=20u l=2u ng=2

* output stage
* Short channel keeps the gate load on y small, because y must integrate quickly
* in comparator mode.
xmen6 s6 cal vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xm6 pgate y s6 vdd sg13_lv_pmos w=64u l=0.5u ng=8
xmc7 pgate cas d7 vss sg13_lv_nmos w=8u l=1u ng=4
* The sink is disabled at its source, so its gate stays on the filtered sink node.
* Switching the gate instead shared the 16 um2 gate with the filter capacitor at every
* change of cal and kicked pgate at close.
xm7 d7 sink s7 vss sg13_lv_nmos w=16u l=1u ng=8
xmen7 s7 calb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* sink replica
* An eighth of the output stage with its gate on x sets the sink current, so y
* balances near the level of x over the corners and the comparator's decisions match
* the closed loop. xmrl lifts the replica drain towards the level of pgate, and
* fingers of equal width keep the 8:1 ratios at every corner.
xmenr sr vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr top x sr vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmrl top top rep vss sg13_lv_nmos w=0.5u l=2u ng=1
xmrc rep cas drep vss sg13_lv_nmos w=8u l=1u ng=4
xmrn drep rep srn vss sg13_lv_nmos w=2u l=1u ng=1
* always on, an eighth of xmen7 for the same source drop
xmenrn srn vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* sink bias low-pass
* 1.5 MOhm and 4 pF put the corner near 27 kHz, far below the loop crossover, because
* the replica current follows pgate through ibias and would close a positive loop.
xrf1 rep rf1 vss rppd w=0.5u l=480u
xrf2 rf1 rf2 vss rppd w=0.5u l=480u
xrf3 rf2 rf3 vss rppd w=0.5u l=480u
xrf4 rf3 rf4 vss rppd w=0.5u l=480u
xrf5 rf4 rf5 vss rppd w=0.5u l=480u
xrf6 rf5 sink vss rppd w=0.5u l=480u
xcf sink vss cap_cmim w=51.6u l=51.6u
* Bypass the filter during calibration, because it is still settling when
* reset is released. With the output stage off nothing closes the positive
* path through the sink, and at close the capacitor holds the settled level.
xbypass rep cal sink vss sg13_lv_nmos w=1u l=0.13u ng=1

* Miller capacitor
* Only the y plate is switched. A switch at pgate (0.58 V at ss, 1.08 V) would need
* about 50u of PMOS to stay below 1/gm6, so the pgate plate stays on pgate, which the
* hold amplifier drives during calibration.
xcc ccy pgate cap_cmim w=51.6u l=51.6u
xccyn ccy calb y vss sg13_lv_nmos w=2u l=0.13u ng=1
xccyp ccy cal y vdd sg13_lv_pmos w=4u l=0.13u ng=1

* Miller capacitor parking
* During calibration the y plate rests on park, a copy of the level of x. Parking
* it on x itself loaded x with 4 pF, so x settled too slowly after a large trial
* and the comparator remembered the trial.
xpkyn ccy cal park vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpkyp ccy calb park vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* a third of xm3 at a third of its current (0.5 uA), so park sits near x
xmpark park park vdd vdd sg13_lv_pmos w=6.6u l=2u ng=1
xmparkn park ibias vss vss sg13_lv_nmos w=1u l=4u ng=1

* cascode bias
* The NMOS gain is near 35 at any length, so every sink is cascoded.
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=2.4u l=3u ng=1
xmpbiasn pbias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xmcasp cas pbias vdd vdd sg13_lv_pmos w=1.2u l=3u ng=1
xmcasn cas cas low vss sg13_lv_nmos w=0.5u l=10u ng=1
xmcasl low low vss vss sg13_lv_nmos w=2u l=1u ng=1

* equalize switch
* While clk is high y is shorted to cmp, so the comparator stage settles as a diode
* and y starts each trial at the stage's own trip level instead of at x. A lone PMOS
* is used because y never falls below about vdd - 0.45 V. Its gate sits above y when
* off, so it leaks nothing from y into cmp, which is held at vss in normal mode. An
* NMOS here leaks enough at ff and 105 C to move the closed-loop offset by most of a
* code.
xeqp cmp eqb y vdd sg13_lv_pmos w=1u l=0.5u ng=1

* comparator stage
* A quarter of the output stage, on only while cal is high. The cascode keeps the
* gate-drain capacitance of xm8 from being multiplied by the stage gain onto y.
xmen8 s8 calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm8 d8 y s8 vdd sg13_lv_pmos w=16u l=0.5u ng=2
* Narrow, so d8 sits far enough above cmp for saturation while cmp rests at y.
xmc8 cmp low d8 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmc9 cmp cas d9 vss sg13_lv_nmos w=2u l=1u ng=1
* source switch, a quarter of xmen7
xm9 d9 sink s9 vss sg13_lv_nmos w=4u l=1u ng=2
xmen9 s9 cal vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* trim DAC
xdac vdd vss x y tbias cal calb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 molt_trim_dac

.ends molt_amp
