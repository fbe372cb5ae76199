* MOLT calibration switches
.subckt molt_cal_switches vdd vss va vb inp inn cmp cal calb

* series switch vb to inp
xsbn vb calb inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xsbp vb cal inp vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input short to va
xssn va cal inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xssp va calb inp vdd sg13_lv_pmos w=1u l=0.13u ng=1

* matched series switch va to inn
* Always on, so both inputs see the same series resistance and junctions.
xsan va vdd inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsap va vss inn vdd sg13_lv_pmos w=1u l=0.13u ng=1

* comparator pull-down
* Holds the inverter input low while the comparator stage is off.
xpd cmp calb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends molt_cal_switches
