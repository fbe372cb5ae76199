* The cells of bench sensor
* molt_amp
.subckt molt_amp vdd vss
.ends molt_amp
* molt_core
.subckt molt_core vdd vss
.ends molt_core
