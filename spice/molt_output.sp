* MOLT PTAT output branch

.subckt molt_output vdd vss pgate vcas ptat_out

* degeneration and mirror, as Mp_a and Mp_b
xrso1 vdd rso1 vss rppd w=2u l=40u b=0
xrso2 rso1 rso2 vss rppd w=2u l=40u b=0
xrso3 rso2 rso3 vss rppd w=2u l=40u b=0
xrso4 rso3 so vss rppd w=2u l=40u b=0
xmpout dout pgate so vdd sg13_lv_pmos w=48u l=3u ng=8
xmcout ptat_out vcas dout vdd sg13_lv_pmos w=25u l=1u ng=5

* R_out
* 33 units of R1's rppd unit keep ptat_out near 0.6 V at 105 C, with the Vbe
* share from molt_trim_bias
xrout1 ptat_out o2 vss rppd w=2u l=20u b=0
xrout2 o2 o3 vss rppd w=2u l=20u b=0
xrout3 o3 o4 vss rppd w=2u l=20u b=0
xrout4 o4 o5 vss rppd w=2u l=20u b=0
xrout5 o5 o6 vss rppd w=2u l=20u b=0
xrout6 o6 o7 vss rppd w=2u l=20u b=0
xrout7 o7 o8 vss rppd w=2u l=20u b=0
xrout8 o8 o9 vss rppd w=2u l=20u b=0
xrout9 o9 o10 vss rppd w=2u l=20u b=0
xrout10 o10 o11 vss rppd w=2u l=20u b=0
xrout11 o11 o12 vss rppd w=2u l=20u b=0
xrout12 o12 o13 vss rppd w=2u l=20u b=0
xrout13 o13 o14 vss rppd w=2u l=20u b=0
xrout14 o14 o15 vss rppd w=2u l=20u b=0
xrout15 o15 o16 vss rppd w=2u l=20u b=0
xrout16 o16 o17 vss rppd w=2u l=20u b=0
xrout17 o17 o18 vss rppd w=2u l=20u b=0
xrout18 o18 o19 vss rppd w=2u l=20u b=0
xrout19 o19 o20 vss rppd w=2u l=20u b=0
xrout20 o20 o21 vss rppd w=2u l=20u b=0
xrout21 o21 o22 vss rppd w=2u l=20u b=0
xrout22 o22 o23 vss rppd w=2u l=20u b=0
xrout23 o23 o24 vss rppd w=2u l=20u b=0
xrout24 o24 o25 vss rppd w=2u l=20u b=0
xrout25 o25 o26 vss rppd w=2u l=20u b=0
xrout26 o26 o27 vss rppd w=2u l=20u b=0
xrout27 o27 o28 vss rppd w=2u l=20u b=0
xrout28 o28 o29 vss rppd w=2u l=20u b=0
xrout29 o29 o30 vss rppd w=2u l=20u b=0
xrout30 o30 o31 vss rppd w=2u l=20u b=0
xrout31 o31 o32 vss rppd w=2u l=20u b=0
xrout32 o32 o33 vss rppd w=2u l=20u b=0
xrout33 o33 vss vss rppd w=2u l=20u b=0

* wire load
xcout ptat_out vss cparasitic c=20f
.ends molt_output
