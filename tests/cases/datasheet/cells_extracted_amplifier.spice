* The cells of bench sensor
* molt_amp, extracted by Magic
.subckt molt_amp vdd vss
.ends molt_amp
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
* molt_core
.subckt molt_core vdd vss
.ends molt_core
