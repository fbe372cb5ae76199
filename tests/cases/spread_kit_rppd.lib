* resistor mismatch written for the spread tests
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6
NR1 1 bn 2 dt res_rsil L=l W=w
.model res_rsil r3_cmc
+rsh=7
+smm_rsh=9.9
+smm_w=0.5
+smm_l=0.5
.ends rsil

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
NR1 1 bn 2 dt res_rppd L=l W=w
.model res_rppd r3_cmc
+rsh=260
+smm_rsh=2.0 ; relative standard deviation for rsh [%]
+smm_w=0.02  ; absolute standard deviation for w [um]
+smm_l=0.03  ; absolute standard deviation for l [um]
.ends rppd
