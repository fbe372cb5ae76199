* npn mismatch written for the spread tests
.subckt npn13G2 c b e bn
.param Nx=1
+mm_ok=1

.param qarea='agauss(1, 0.07, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1 area=qarea
.ends npn13G2

.subckt npn13G2l c b e bn
.param qarea='agauss(1, 0.5, (mm_ok != 1 ? 0 : 1))'
.ends npn13G2l
