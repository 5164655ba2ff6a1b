clk_order: clkgen alone, loaded as in the modulator; least gap between lines that must not overlap
* CLK from a 200 ohm source with 0.5 ns edges, T = 390.625 ns; EN rises at 100 ns (CLK low) and falls
* at 1.9 us. D/DB come from a kit flip-flop that toggles at Q2's rise, as the comparator's latch does
* (so DP and DN alternate). Loads: cap_cmim per line, sized for the switches it drives plus wire:
* gain-stage lines 100 fF (a few TGs of W 2-4 um, 50-100 fF, plus wire), Q1/Q2 250 fF and Q1B/Q2B
* 200 fF (every stage and CMFB), Q1E/Q2E 120 fF, DP/DN and complements 60 fF (four gates of W 2 um).
* Gap: from the falling line's crossing of 10 % of VDD to the rising line's crossing of 10 % (switch off
* to switch starting to conduct), measured in one A and one B cycle (cycles 3 and 4 after EN). A pair
* that is ever above 10 % of VDD together anywhere after cycle 1 sets min_gap_ns to -1; overlap_max_frac is
* the highest level, as a share of VDD, that any such pair reaches together.
.param tper=390.625n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clks 0 PULSE(0 {vdd} {tper/2} 0.5n 0.5n {tper/2-0.5n} {tper})
Rclk clks clk 200
Ven ens 0 PWL(0 0 100n 0 101n {vdd} 1900n {vdd} 1901n 0)
Ren ens en 200
* comparator stand-in: D toggles at each Q2 rise; reset (EN low) gives D = 0, DB = 1 as comp does
Xdff d db q2 db en vdd vss sg13g2_dfrbp_1
Xdut vdd vss clk en d db re r rb s1 s1b s2 s2b f1 f1b f2 f2b v1 v1b v2 v2b t1 t2
+ q1 q1b q1e q2 q2b q2e dp dpb dn dnb clkgen
XCl_re re vss cap_cmim w=8.16u l=8.16u
XCl_r r vss cap_cmim w=8.16u l=8.16u
XCl_s1 s1 vss cap_cmim w=8.16u l=8.16u
XCl_s2 s2 vss cap_cmim w=8.16u l=8.16u
XCl_f1 f1 vss cap_cmim w=8.16u l=8.16u
XCl_f2 f2 vss cap_cmim w=8.16u l=8.16u
XCl_v1 v1 vss cap_cmim w=8.16u l=8.16u
XCl_v2 v2 vss cap_cmim w=8.16u l=8.16u
XCl_t1 t1 vss cap_cmim w=8.16u l=8.16u
XCl_t2 t2 vss cap_cmim w=8.16u l=8.16u
XCl_q1 q1 vss cap_cmim w=12.91u l=12.91u
XCl_q1e q1e vss cap_cmim w=8.94u l=8.94u
XCl_q2 q2 vss cap_cmim w=12.91u l=12.91u
XCl_q2e q2e vss cap_cmim w=8.94u l=8.94u
XCl_dp dp vss cap_cmim w=6.32u l=6.32u
XCl_dn dn vss cap_cmim w=6.32u l=6.32u
XCl_rb rb vss cap_cmim w=8.16u l=8.16u
XCl_s1b s1b vss cap_cmim w=8.16u l=8.16u
XCl_s2b s2b vss cap_cmim w=8.16u l=8.16u
XCl_f1b f1b vss cap_cmim w=8.16u l=8.16u
XCl_f2b f2b vss cap_cmim w=8.16u l=8.16u
XCl_v1b v1b vss cap_cmim w=8.16u l=8.16u
XCl_v2b v2b vss cap_cmim w=8.16u l=8.16u
XCl_q1b q1b vss cap_cmim w=11.55u l=11.55u
XCl_q2b q2b vss cap_cmim w=11.55u l=11.55u
XCl_dpb dpb vss cap_cmim w=6.32u l=6.32u
XCl_dnb dnb vss cap_cmim w=6.32u l=6.32u
.control
set num_threads=1
save v(re) v(r) v(s1) v(s2) v(f1) v(f2) v(v1) v(v2) v(t1) v(t2) v(q1) v(q1e) v(q2) v(q2e) v(dp) v(dn) v(rb) v(s1b) v(s2b) v(f1b) v(f2b) v(v1b) v(v2b) v(q1b) v(q2b) v(dpb) v(dnb) v(vdd) i(vdd)
tran 0.5n 2.3u
let vd = vecmax(v(vdd))
let th = 0.1*vd
let hf = 0.5*vd
let dpn = v(dp)+v(dn)
let ming = 1e3
let tf = 1
let tr = -1
meas tran tf when v(q2)=$&th fall=1 td=956.5625n
meas tran tr when v(q1)=$&th rise=1 td=956.5625n
let g = (tr-tf)*1e9
echo "gap_q2_q1_a_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(q2)=$&th fall=1 td=1347.1875n
meas tran tr when v(q1)=$&th rise=1 td=1347.1875n
let g = (tr-tf)*1e9
echo "gap_q2_q1_b_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(q2)=$&th fall=1 td=956.5625n
meas tran tr when dpn=$&th rise=1 td=956.5625n
let g = (tr-tf)*1e9
echo "gap_q2_dpn_a_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(q2)=$&th fall=1 td=1347.1875n
meas tran tr when dpn=$&th rise=1 td=1347.1875n
let g = (tr-tf)*1e9
echo "gap_q2_dpn_b_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(f1)=$&th fall=1 td=956.5625n
meas tran tr when v(v1)=$&th rise=1 td=956.5625n
let g = (tr-tf)*1e9
echo "gap_f1_v1_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(f1)=$&th fall=1 td=956.5625n
meas tran tr when v(t1)=$&th rise=1 td=956.5625n
let g = (tr-tf)*1e9
echo "gap_f1_t1_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(f2)=$&th fall=1 td=1347.1875n
meas tran tr when v(v2)=$&th rise=1 td=1347.1875n
let g = (tr-tf)*1e9
echo "gap_f2_v2_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(f2)=$&th fall=1 td=1347.1875n
meas tran tr when v(t2)=$&th rise=1 td=1347.1875n
let g = (tr-tf)*1e9
echo "gap_f2_t2_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(r)=$&th fall=1 td=1001.5625n
meas tran tr when v(s2)=$&th rise=1 td=1001.5625n
let g = (tr-tf)*1e9
echo "gap_r_s2_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(re)=$&th fall=1 td=1001.5625n
meas tran tr when v(s2)=$&th rise=1 td=1001.5625n
let g = (tr-tf)*1e9
echo "gap_re_s2_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(v2)=$&th fall=1 td=1001.5625n
meas tran tr when v(s2)=$&th rise=1 td=1001.5625n
let g = (tr-tf)*1e9
echo "gap_v2_s2_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(r)=$&th fall=1 td=1392.1875n
meas tran tr when v(s1)=$&th rise=1 td=1392.1875n
let g = (tr-tf)*1e9
echo "gap_r_s1_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(re)=$&th fall=1 td=1392.1875n
meas tran tr when v(s1)=$&th rise=1 td=1392.1875n
let g = (tr-tf)*1e9
echo "gap_re_s1_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(v1)=$&th fall=1 td=1392.1875n
meas tran tr when v(s1)=$&th rise=1 td=1392.1875n
let g = (tr-tf)*1e9
echo "gap_v1_s1_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(q1)=$&th fall=1 td=1151.8750n
meas tran tr when v(q2)=$&th rise=1 td=1151.8750n
let g = (tr-tf)*1e9
echo "gap_q1_q2_b_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when dpn=$&th fall=1 td=1151.8750n
meas tran tr when v(q2)=$&th rise=1 td=1151.8750n
let g = (tr-tf)*1e9
echo "gap_dpn_q2_b_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(s2)=$&th fall=1 td=1151.8750n
meas tran tr when v(f2)=$&th rise=1 td=1151.8750n
let g = (tr-tf)*1e9
echo "gap_s2_f2_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(t2)=$&th fall=1 td=1151.8750n
meas tran tr when v(f2)=$&th rise=1 td=1151.8750n
let g = (tr-tf)*1e9
echo "gap_t2_f2_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(q1)=$&th fall=1 td=1542.5000n
meas tran tr when v(q2)=$&th rise=1 td=1542.5000n
let g = (tr-tf)*1e9
echo "gap_q1_q2_a_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when dpn=$&th fall=1 td=1542.5000n
meas tran tr when v(q2)=$&th rise=1 td=1542.5000n
let g = (tr-tf)*1e9
echo "gap_dpn_q2_a_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(s1)=$&th fall=1 td=1542.5000n
meas tran tr when v(f1)=$&th rise=1 td=1542.5000n
let g = (tr-tf)*1e9
echo "gap_s1_f1_ns = $&g"
if g < ming
  let ming = g
end
let tf = 1
let tr = -1
meas tran tf when v(t1)=$&th fall=1 td=1542.5000n
meas tran tr when v(f1)=$&th rise=1 td=1542.5000n
let g = (tr-tf)*1e9
echo "gap_t1_f1_ns = $&g"
if g < ming
  let ming = g
end
let ovmax = 0
let pr = (v(q1)+v(q2)-abs(v(q1)-v(q2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(q1e)+v(q2)-abs(v(q1e)-v(q2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(q2e)+v(q1)-abs(v(q2e)-v(q1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(q1)+v(q2e)-abs(v(q1)-v(q2e)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(r)+v(s1)-abs(v(r)-v(s1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(r)+v(s2)-abs(v(r)-v(s2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(re)+v(s1)-abs(v(re)-v(s1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(re)+v(s2)-abs(v(re)-v(s2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(s1)+v(f1)-abs(v(s1)-v(f1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(s1)+v(f2)-abs(v(s1)-v(f2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(s2)+v(f1)-abs(v(s2)-v(f1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(s2)+v(f2)-abs(v(s2)-v(f2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(v1)+v(s1)-abs(v(v1)-v(s1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(v1)+v(f1)-abs(v(v1)-v(f1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(v2)+v(s2)-abs(v(v2)-v(s2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(v2)+v(f2)-abs(v(v2)-v(f2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(t1)+v(f1)-abs(v(t1)-v(f1)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(t2)+v(f2)-abs(v(t2)-v(f2)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(dp)+v(dn)-abs(v(dp)-v(dn)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(q2)+v(dp)-abs(v(q2)-v(dp)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let pr = (v(q2)+v(dn)-abs(v(q2)-v(dn)))/2
let ov = 1e3
meas tran ov max pr from=575.9375n to=1890n
if ov > ovmax
  let ovmax = ov
end
let ovfrac = ovmax/vd
if ovfrac > 0.1
  let ming = -1
end
echo "overlap_max_frac = $&ovfrac"
echo "min_gap_ns = $&ming"
let r1 = 1
let r2 = -1
meas tran r1 when v(r)=$&hf rise=1 td=956.5625n
meas tran r2 when v(r)=$&hf fall=1 td=956.5625n
let rw = (r2-r1)*1e9
echo "r_width_ns = $&rw"
let e1 = 1
meas tran e1 when v(re)=$&hf fall=1 td=956.5625n
let rel = (r2-e1)*1e9
echo "re_lead_ns = $&rel"
let e1 = 1
let e2 = -1
meas tran e1 when v(q2e)=$&hf fall=1 td=956.5625n
meas tran e2 when v(q2)=$&hf fall=1 td=956.5625n
let el = (e2-e1)*1e9
echo "q2e_lead_ns = $&el"
let e1 = 1
let e2 = -1
meas tran e1 when v(q1e)=$&hf fall=1 td=1151.8750n
meas tran e2 when v(q1)=$&hf fall=1 td=1151.8750n
let el = (e2-e1)*1e9
echo "q1e_lead_ns = $&el"
let ion = 1
meas tran ion avg i(vdd) from=976.5625n to=1757.8125n
let iu = -ion*1e6
echo "idd_on_ua = $&iu"
let ioff = 1
meas tran ioff avg i(vdd) from=2000n to=2300n
let iu = -ioff*1e6
echo "idd_en_low_ua = $&iu"
let offmax = 0
let mx = 1e3
meas tran mx max v(re) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(r) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(s1) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(s2) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(f1) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(f2) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(v1) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(v2) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(t1) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(t2) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(q1) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(q1e) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(q2) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(q2e) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(dp) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let mx = 1e3
meas tran mx max v(dn) from=2000n to=2300n
if mx > offmax
  let offmax = mx
end
let offmin = vd
let mn = -1e3
meas tran mn min v(rb) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(s1b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(s2b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(f1b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(f2b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(v1b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(v2b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(q1b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(q2b) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(dpb) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let mn = -1e3
meas tran mn min v(dnb) from=2000n to=2300n
if mn < offmin
  let offmin = mn
end
let lo = offmax*1e3
let hi = (vd-offmin)*1e3
echo "en_low_line_max_mv = $&lo"
echo "en_low_comp_drop_mv = $&hi"
.endc
.end
