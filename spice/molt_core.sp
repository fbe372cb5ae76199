* MOLT delta-Vbe core

.subckt molt_core vdd vss pgate va vb ibias

* mirror devices
* Every core PMOS shares one size so the mirror ratios hold over corners.
* w/l = 8 keeps Vdsat near 0.1 V for headroom at 1.08 V with 0.86 V on va,
* 72 um2 keeps the mirror Vth mismatch near 0.26 mV per pair
xmpa va pgate vdd vdd sg13_lv_pmos w=24u l=3u ng=4
xmpb vb pgate vdd vdd sg13_lv_pmos w=24u l=3u ng=4
xmpbias ibias pgate vdd vdd sg13_lv_pmos w=24u l=3u ng=4

* bipolar array, 3x3 common centroid
* Q1 sits in the centre and the eight Q8 units surround it, one instance each
xq1 va va vss vss npn13G2 Nx=1
xq8nw ne ne vss vss npn13G2 Nx=1
xq8n ne ne vss vss npn13G2 Nx=1
xq8ne ne ne vss vss npn13G2 Nx=1
xq8w ne ne vss vss npn13G2 Nx=1
xq8e ne ne vss vss npn13G2 Nx=1
xq8sw ne ne vss vss npn13G2 Nx=1
xq8s ne ne vss vss npn13G2 Nx=1
xq8se ne ne vss vss npn13G2 Nx=1

* R1
* Four rppd units of the output resistor's size, so the unit end effects cancel in R_out/R1
xr1a vb r1b vss rppd w=1u l=10u b=0
xr1b r1b r1c vss rppd w=1u l=10u b=0
xr1c r1c r1d vss rppd w=1u l=10u b=0
xr1d r1d r1s vss rppd w=1u l=10u b=0
* The rsil share (1.9 % of R1) gives R_out/R1 a small negative temperature
* coefficient, which cancels the growth of the npn13G2 emitter ideality with
* temperature together with the mirror's output conductance (design notes)
xr1s r1s ne vss rsil w=0.5u l=13.5u b=0

* wire loads
xcva va vss cparasitic c=10f
xcvb vb vss cparasitic c=10f
.ends molt_core
