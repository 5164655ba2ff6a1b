caps_ratio: gain2_caps with its extracted wiring; the four capacitances, the pairs' ratios and the tops' parasitics
* Eight copies of the array, every port held by a 0 V source (an ammeter), AC at 1 MHz:
* copies 1-4 drive one capacitor's bottom with 1 V and read the current into its top: C = Im(I)/(2 pi f),
*   the capacitance from that bottom to that top with the drawn wiring (every other port at AC ground);
* copies 5-8 drive one top and read its own current: every capacitance on that top. Its parasitic,
*   ctop_*_par_ff, is that total less its own capacitor: to the substrate, the dummies, the shields,
*   the other tops and the other bottoms, what the virtual ground carries besides the capacitor.
* ratio1_err_pct = 100 |C1a/C1b - 1|, ratio2_err_pct = 100 |C2a/C2b - 1|; ratio_err_pct is the larger.
* par1_diff_ff, par2_diff_ff: the difference of the tops' parasitics within each pair.

* copies 1-4: bottom driven, top read
Vt1 t1 0 0
Vb1 b1 0 0 AC 1
X1 t1 b1 0 0 0 0 0 0 gain2_caps
Vt2 t2 0 0
Vb2 b2 0 0 AC 1
X2 0 0 t2 b2 0 0 0 0 gain2_caps
Vt3 t3 0 0
Vb3 b3 0 0 AC 1
X3 0 0 0 0 t3 b3 0 0 gain2_caps
Vt4 t4 0 0
Vb4 b4 0 0 AC 1
X4 0 0 0 0 0 0 t4 b4 gain2_caps
* copies 5-8: top driven and read
Vs5 s5 0 0 AC 1
X5 s5 0 0 0 0 0 0 0 gain2_caps
Vs6 s6 0 0 AC 1
X6 0 0 s6 0 0 0 0 0 gain2_caps
Vs7 s7 0 0 AC 1
X7 0 0 0 0 s7 0 0 0 gain2_caps
Vs8 s8 0 0 AC 1
X8 0 0 0 0 0 0 s8 0 gain2_caps

.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*1e6
* current into each top's ammeter (from the node through the source): + j w C for a driven bottom
let c1a = imag(i(vt1))/w
let c1b = imag(i(vt2))/w
let c2a = imag(i(vt3))/w
let c2b = imag(i(vt4))/w
* a driven top's own source delivers the current: - j w Ctot
let ct1a = -imag(i(vs5))/w
let ct1b = -imag(i(vs6))/w
let ct2a = -imag(i(vs7))/w
let ct2b = -imag(i(vs8))/w
let c1a_pf = c1a*1e12
let c1b_pf = c1b*1e12
let c2a_pf = c2a*1e12
let c2b_pf = c2b*1e12
let ratio1_err_pct = 100*abs(c1a/c1b - 1)
let ratio2_err_pct = 100*abs(c2a/c2b - 1)
let ratio_err_pct = max(ratio1_err_pct, ratio2_err_pct)
let p1a = (ct1a - c1a)*1e15
let p1b = (ct1b - c1b)*1e15
let p2a = (ct2a - c2a)*1e15
let p2b = (ct2b - c2b)*1e15
let par1_diff_ff = abs(p1a - p1b)
let par2_diff_ff = abs(p2a - p2b)
echo "c1a_pf = $&c1a_pf"
echo "c1b_pf = $&c1b_pf"
echo "c2a_pf = $&c2a_pf"
echo "c2b_pf = $&c2b_pf"
echo "ratio1_err_pct = $&ratio1_err_pct"
echo "ratio2_err_pct = $&ratio2_err_pct"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ctop_t1a_par_ff = $&p1a"
echo "ctop_t1b_par_ff = $&p1b"
echo "ctop_t2a_par_ff = $&p2a"
echo "ctop_t2b_par_ff = $&p2b"
echo "par1_diff_ff = $&par1_diff_ff"
echo "par2_diff_ff = $&par2_diff_ff"
.endc
.end
