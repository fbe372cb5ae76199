* Area estimate case
.subckt unit vdd out
xm out vdd vdd vdd sg13_lv_pmos w=2u l=4u ng=1
.ends unit

.subckt pair vdd out
xa vdd out unit
xb vdd out unit m=2
xr out mid vss rppd w=2u l=20u
+ b=0
xq mid mid vss vss npn13G2 Nx=1
xc out vss cap_cmim w=10u l=10u
xw out vss cparasitic c=10f
.ends pair

.subckt odd vdd out
xm out vdd vdd vdd sg13_hv_nmos w=1u l=1u
.ends odd
