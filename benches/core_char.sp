core characterisation with forced equal branch currents
* design-review finding F1: ratio of the kit npn13G2 delta-Vbe to (kT/q) ln 8
vs vdd 0 {vdd}
bt tk 0 v=temper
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
.control
op
let tkel = v(tk) + 273.15
let dvbe = v(va) - v(vb)
let ideal = 1.380649e-23*tkel/1.602176634e-19*ln(8)
let excess = dvbe/ideal - 1
echo "vbe_v = $&v(va)"
echo "dvbe_v = $&dvbe"
echo "excess = $&excess"
.endc
.end
