* MOLT delta-Vbe core

.subckt molt_core vdd vss pgate va vb ibias vcas

* mirror degeneration
* Four rppd units of 2u by 40u under every mirror device drop about twice the
* voltage across R1 (0.10 V at 0 C). The drop cuts the mirror's sensitivity to
* its own Vth by about 2.5, so the ratio rests mostly on these resistors.
xrsa1 vdd rsa1 vss rppd w=2u l=40u b=0
xrsa2 rsa1 rsa2 vss rppd w=2u l=40u b=0
xrsa3 rsa2 rsa3 vss rppd w=2u l=40u b=0
xrsa4 rsa3 sa vss rppd w=2u l=40u b=0
xrsb1 vdd rsb1 vss rppd w=2u l=40u b=0
xrsb2 rsb1 rsb2 vss rppd w=2u l=40u b=0
xrsb3 rsb2 rsb3 vss rppd w=2u l=40u b=0
xrsb4 rsb3 sb vss rppd w=2u l=40u b=0
xrsbias1 vdd rsbias1 vss rppd w=2u l=40u b=0
xrsbias2 rsbias1 rsbias2 vss rppd w=2u l=40u b=0
xrsbias3 rsbias2 rsbias3 vss rppd w=2u l=40u b=0
xrsbias4 rsbias3 sbias vss rppd w=2u l=40u b=0

* mirror devices
* Every mirror device shares one size. 144 um2 is twice the first cut's area,
* and w/l = 16 keeps Vdsat low enough to leave room for the cascode above it.
xmpa da pgate sa vdd sg13_lv_pmos w=48u l=3u ng=8
xmpb db pgate sb vdd sg13_lv_pmos w=48u l=3u ng=8
* Mp_bias has no cascode, so ibias and with it the cascode bias start as soon as
* the start-up pulls pgate low. With a cascode on Mp_bias the core stayed off at
* typical, 0 C, because vcas waits for ibias and ibias waits for vcas.
xmpbias ibias pgate sbias vdd sg13_lv_pmos w=48u l=3u ng=8

* cascodes
* One gate bias for Mp_a, Mp_b and Mp_out, so they see equal drain voltages and
* the output no longer moves with the supply. Wide and short, so each keeps
* about 0.12 V of drain-source voltage above va at ss, 1.08 V, 0 C.
xmca va vcas da vdd sg13_lv_pmos w=25u l=1u ng=5
xmcb vb vcas db vdd sg13_lv_pmos w=25u l=1u ng=5

* cascode bias
* One 5u finger of the cascode at a fifth of its current, so its source sits
* where the cascodes' sources sit, at vdd less the drop across rppd. The drop
* is PTAT and puts about 0.12 V across each mirror device at 0 C.
xrcas1 vdd rcas1 vss rppd w=0.5u l=225u b=0
xrcas2 rcas1 scas vss rppd w=0.5u l=225u b=0
xmcd vcas vcas scas vdd sg13_lv_pmos w=5u l=1u ng=1
* one 2u finger of the amplifier's bias diode, 1 uA at 27 C
xncas vcas ibias vss vss sg13_lv_nmos w=2u l=4u ng=1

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
* Four rppd units of the output resistor's size, so the unit end effects cancel
* in R_out/R1. Units of 2u by 20u match to about 0.24 % each. R1 holds no
* rsil, so that the reading does not move when the two sheets part. The growth
* of delta-Vbe with temperature is cancelled by the Vbe share that
* molt_trim_bias adds to ptat_out.
xr1a vb r1b vss rppd w=2u l=20u b=0
xr1b r1b r1c vss rppd w=2u l=20u b=0
xr1c r1c r1d vss rppd w=2u l=20u b=0
xr1d r1d ne vss rppd w=2u l=20u b=0

* wire loads
xcva va vss cparasitic c=10f
xcvb vb vss cparasitic c=10f
.ends molt_core
