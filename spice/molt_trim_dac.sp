* MOLT trim DAC

* unit source
* Deep weak inversion at 1.65 nA (0.05 mV times gm1); 2 um2 keeps a unit near 4 % sigma.
.subckt molt_trim_source1 vdd gate out
xm out gate vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
.ends molt_trim_source1

* binary groups of separate units
* Each level repeats the one below, so every unit keeps its own mismatch draw.
.subckt molt_trim_source2 vdd gate out
xa vdd gate out molt_trim_source1
xb vdd gate out molt_trim_source1
.ends molt_trim_source2

.subckt molt_trim_source4 vdd gate out
xa vdd gate out molt_trim_source2
xb vdd gate out molt_trim_source2
.ends molt_trim_source4

.subckt molt_trim_source8 vdd gate out
xa vdd gate out molt_trim_source4
xb vdd gate out molt_trim_source4
.ends molt_trim_source8

.subckt molt_trim_source16 vdd gate out
xa vdd gate out molt_trim_source8
xb vdd gate out molt_trim_source8
.ends molt_trim_source16

.subckt molt_trim_source32 vdd gate out
xa vdd gate out molt_trim_source16
xb vdd gate out molt_trim_source16
.ends molt_trim_source32

.subckt molt_trim_source64 vdd gate out
xa vdd gate out molt_trim_source32
xb vdd gate out molt_trim_source32
.ends molt_trim_source64

* Set bits steer into x, cleared bits into y. Current into x raises the input seen by
* the pair, so a higher code moves the first stage towards y low, cmp high and comp low.
* comp is 1 while the code must still rise, which is the sense in which the SAR keeps a bit.
.subckt molt_trim_dac vdd vss x y tbias cal calb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6

* unit bias diode
* 70 fingers of the unit source's width. molt_trim_bias sinks a temperature-flat
* current from tbias, so every unit carries a seventieth of it.
xmbias_p tbias tbias vdd vdd sg13_lv_pmos w=35u l=4u ng=70

* binary sources
xs0 vdd tbias n0 molt_trim_source1
xs1 vdd tbias n1 molt_trim_source2
xs2 vdd tbias n2 molt_trim_source4
xs3 vdd tbias n3 molt_trim_source8
xs4 vdd tbias n4 molt_trim_source16
xs5 vdd tbias n5 molt_trim_source32
xs6 vdd tbias n6 molt_trim_source64

* steering pairs
xw0x x tb0 n0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw0y y t0 n0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw1x x tb1 n1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw1y y t1 n1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw2x x tb2 n2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw2y y t2 n2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw3x x tb3 n3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw3y y t3 n3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw4x x tb4 n4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw4y y t4 n4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw5x x tb5 n5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw5y y t5 n5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw6x x tb6 n6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xw6y y t6 n6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* half step
* One unit goes into y during calibration, so every decision is taken at the residual
* plus half a code step and the search rounds. It is dumped to vss once cal falls.
xsh vdd tbias nh molt_trim_source1
xwhy y calb nh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwhs vss cal nh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends molt_trim_dac
