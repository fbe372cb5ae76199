core characterisation with forced equal branch currents
* design-review finding F1: ratio of the kit npn13G2 delta-Vbe to (kT/q) ln 8
vs vdd 0 {vdd}
bt tk 0 v=temper

* pair as in the core
bi ia 0 i=-5u*(temper+273.15)/300.15
bj ib 0 i=-5u*(temper+273.15)/300.15
vma ia va 0
vmb ib vb 0
xq1 va va 0 0 npn13G2 Nx=1
xq8a vb vb 0 0 npn13G2 Nx=1
xq8b vb vb 0 0 npn13G2 Nx=1
xq8c vb vb 0 0 npn13G2 Nx=1
xq8d vb vb 0 0 npn13G2 Nx=1
xq8e vb vb 0 0 npn13G2 Nx=1
xq8f vb vb 0 0 npn13G2 Nx=1
xq8g vb vb 0 0 npn13G2 Nx=1
xq8h vb vb 0 0 npn13G2 Nx=1

* pair without self-heating
bci ca 0 i=-5u*(temper+273.15)/300.15
bcj cb 0 i=-5u*(temper+273.15)/300.15
xc1 ca ca 0 0 npn13G2 Nx=1 selft=0
xc8a cb cb 0 0 npn13G2 Nx=1 selft=0
xc8b cb cb 0 0 npn13G2 Nx=1 selft=0
xc8c cb cb 0 0 npn13G2 Nx=1 selft=0
xc8d cb cb 0 0 npn13G2 Nx=1 selft=0
xc8e cb cb 0 0 npn13G2 Nx=1 selft=0
xc8f cb cb 0 0 npn13G2 Nx=1 selft=0
xc8g cb cb 0 0 npn13G2 Nx=1 selft=0
xc8h cb cb 0 0 npn13G2 Nx=1 selft=0

* pair without self-heating at twice the current
bdi da 0 i=-10u*(temper+273.15)/300.15
bdj db 0 i=-10u*(temper+273.15)/300.15
xd1 da da 0 0 npn13G2 Nx=1 selft=0
xd8a db db 0 0 npn13G2 Nx=1 selft=0
xd8b db db 0 0 npn13G2 Nx=1 selft=0
xd8c db db 0 0 npn13G2 Nx=1 selft=0
xd8d db db 0 0 npn13G2 Nx=1 selft=0
xd8e db db 0 0 npn13G2 Nx=1 selft=0
xd8f db db 0 0 npn13G2 Nx=1 selft=0
xd8g db db 0 0 npn13G2 Nx=1 selft=0
xd8h db db 0 0 npn13G2 Nx=1 selft=0

.nodeset v(xq1.t)=0 v(xq8a.t)=0 v(xq8b.t)=0 v(xq8c.t)=0 v(xq8d.t)=0
+ v(xq8e.t)=0 v(xq8f.t)=0 v(xq8g.t)=0 v(xq8h.t)=0

.control
option reltol=1e-6
op
let tkel = v(tk) + 273.15
let dvbe = v(va) - v(vb)
let ideal = 1.380649e-23*tkel/1.602176634e-19*ln(8)
let excess = dvbe/ideal - 1
let dvbe_cool = v(ca) - v(cb)
let dvbe_cool_2x = v(da) - v(db)
let current = 5e-6*tkel/300.15
echo "vbe_v = $&v(va)"
echo "dvbe_v = $&dvbe"
echo "excess = $&excess"
echo "dvbe_cool_v = $&dvbe_cool"
echo "dvbe_cool_2x_v = $&dvbe_cool_2x"
echo "current_a = $&current"

* model parameters at this corner, for the model's terms
showmod q.xq1.qnpn13g2 : nf tnf ver re rth
.endc
.end
