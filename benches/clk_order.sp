clk_order: clkgen alone, loaded as in the modulator; least gap between lines that must not overlap
* CLK from a 200 ohm source with 0.5 ns edges, T = 390.625 ns; EN rises at 100 ns (CLK low) and falls
* at 1.9 us. D/DB come from a kit flip-flop that toggles at Q2's rise, as the comparator's latch does
* (so DP and DN alternate). Loads: each line's real gate load as kit MOS plus a cmim for the wire
* (below).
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
* ammeter on clkgen's own supply pin (idd_clkgen_*: the cell alone, without the flip-flop and the
* load devices' well junctions)
Vddc vddc vdd 0
Xdut vddc vss clk en d db re r rb s1 s1b s2 s2b f1 f1b f2 f2b v1 v1b v2 v2b t1 t2
+ q1 q1b q1e q2 q2b q2e dp dpb dn dnb clkgen
* Gate loads: kit MOS of the gate widths each line drives in gain2, int1, int2, the CMFBs and comp
* (cells as of 2026-12-23; L 0.13 um, m fingers of the cells' own finger widths), source and drain
* on MID = VDD/2 so the gate sees its channel; NMOS bulk on VSS, PMOS bulk on VDD.
* Wire (estimate, not extracted): 100-300 um a line at 0.1-0.2 fF/um; each gain-stage line takes
* the top of that, 300 um x 0.2 fF/um = 60 fF (cmim 6.32 um square); Q1/Q1B/Q2/Q2B/Q1E/Q2E run to
* all three stages and the comparator, 500 um x 0.2 = 100 fF (8.16 um square); DP/DN and
* complements 40 fF as adc_top's XWDP/XWDN (5.16 um square).
Vmid mid 0 {vdd/2}

* re: 96 um NMOS
XLn_re_0 mid re mid vss sg13_lv_nmos w=48u l=0.13u as=16.32p ad=16.32p ps=96.68u pd=96.68u m=2
XCw_re re vss cap_cmim w=6.32u l=6.32u
* r: 168 um NMOS
XLn_r_0 mid r mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=42
XCw_r r vss cap_cmim w=6.32u l=6.32u
* rb: 336 um PMOS
XLp_rb_0 mid rb mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=42
XCw_rb rb vss cap_cmim w=6.32u l=6.32u
* s1: 474 um NMOS
XLn_s1_0 mid s1 mid vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=26
XLn_s1_1 mid s1 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=86
XCw_s1 s1 vss cap_cmim w=6.32u l=6.32u
* s1b: 948 um PMOS
XLp_s1b_0 mid s1b mid vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=26
XLp_s1b_1 mid s1b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=86
XCw_s1b s1b vss cap_cmim w=6.32u l=6.32u
* s2: 474 um NMOS
XLn_s2_0 mid s2 mid vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=26
XLn_s2_1 mid s2 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=86
XCw_s2 s2 vss cap_cmim w=6.32u l=6.32u
* s2b: 948 um PMOS
XLp_s2b_0 mid s2b mid vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=26
XLp_s2b_1 mid s2b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=86
XCw_s2b s2b vss cap_cmim w=6.32u l=6.32u
* f1: 448 um NMOS
XLn_f1_0 mid f1 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=100
XLn_f1_1 mid f1 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_f1 f1 vss cap_cmim w=6.32u l=6.32u
* f1b: 800 um PMOS
XLp_f1b_0 mid f1b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=100
XCw_f1b f1b vss cap_cmim w=6.32u l=6.32u
* f2: 448 um NMOS
XLn_f2_0 mid f2 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=100
XLn_f2_1 mid f2 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_f2 f2 vss cap_cmim w=6.32u l=6.32u
* f2b: 800 um PMOS
XLp_f2b_0 mid f2b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=100
XCw_f2b f2b vss cap_cmim w=6.32u l=6.32u
* v1: 4 um NMOS, 1 um PMOS
XLn_v1_0 mid v1 mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XLp_v1_1 mid v1 mid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XCw_v1 v1 vss cap_cmim w=6.32u l=6.32u
* v1b: 4 um NMOS
XLn_v1b_0 mid v1b mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XCw_v1b v1b vss cap_cmim w=6.32u l=6.32u
* v2: 4 um NMOS, 1 um PMOS
XLn_v2_0 mid v2 mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XLp_v2_1 mid v2 mid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XCw_v2 v2 vss cap_cmim w=6.32u l=6.32u
* v2b: 4 um NMOS
XLn_v2b_0 mid v2b mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XCw_v2b v2b vss cap_cmim w=6.32u l=6.32u
* t1: 48 um NMOS
XLn_t1_0 mid t1 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_t1 t1 vss cap_cmim w=6.32u l=6.32u
* t2: 48 um NMOS
XLn_t2_0 mid t2 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_t2 t2 vss cap_cmim w=6.32u l=6.32u
* q1: 6 um NMOS
XLn_q1_0 mid q1 mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=12
XCw_q1 q1 vss cap_cmim w=8.16u l=8.16u
* q1b: 12 um PMOS
XLp_q1b_0 mid q1b mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=12
XCw_q1b q1b vss cap_cmim w=8.16u l=8.16u
* q2: 24.74 um NMOS, 1.12 um PMOS
XLn_q2_0 mid q2 mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=12
XLn_q2_1 mid q2 mid vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=6
XLn_q2_2 mid q2 mid vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u m=1
XLp_q2_3 mid q2 mid vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u m=1
XCw_q2 q2 vss cap_cmim w=8.16u l=8.16u
* q2b: 48 um PMOS
XLp_q2b_0 mid q2b mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=12
XLp_q2b_1 mid q2b mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=6
XCw_q2b q2b vss cap_cmim w=8.16u l=8.16u
* q1e: 12 um NMOS
XLn_q1e_0 mid q1e mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XLn_q1e_1 mid q1e mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XCw_q1e q1e vss cap_cmim w=8.16u l=8.16u
* q2e: 24 um NMOS
XLn_q2e_0 mid q2e mid vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2
XLn_q2e_1 mid q2e mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XCw_q2e q2e vss cap_cmim w=8.16u l=8.16u
* dp: 14 um NMOS
XLn_dp_0 mid dp mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
XLn_dp_1 mid dp mid vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=4
XCw_dp dp vss cap_cmim w=5.16u l=5.16u
* dpb: 28 um PMOS
XLp_dpb_0 mid dpb mid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
XLp_dpb_1 mid dpb mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=4
XCw_dpb dpb vss cap_cmim w=5.16u l=5.16u
* dn: 14 um NMOS
XLn_dn_0 mid dn mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
XLn_dn_1 mid dn mid vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=4
XCw_dn dn vss cap_cmim w=5.16u l=5.16u
* dnb: 28 um PMOS
XLp_dnb_0 mid dnb mid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
XLp_dnb_1 mid dnb mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=4
XCw_dnb dnb vss cap_cmim w=5.16u l=5.16u
.control
set num_threads=1
save v(re) v(r) v(s1) v(s2) v(f1) v(f2) v(v1) v(v2) v(t1) v(t2) v(q1) v(q1e) v(q2) v(q2e) v(dp) v(dn) v(rb) v(s1b) v(s2b) v(f1b) v(f2b) v(v1b) v(v2b) v(q1b) v(q2b) v(dpb) v(dnb) v(vdd) i(vdd) i(vddc)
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
* ---- 10-90 % edge times after 956.5625 ns (cycles 3 and 4): rises 1-2 and falls 1-2 of the lines
* that pulse every cycle, rise 1 and fall 1 of the A/B- or D-gated lines (their second pulse is cut
* by EN's fall); the slowest edge of each line as tedge_LINE_ns, of all lines as edge_max_ns ----
let t90 = 0.9*vd
let emax = 0
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(re)=$&th rise=1 td=956.5625n
meas tran eb when v(re)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(re)=$&t90 fall=1 td=956.5625n
meas tran eb when v(re)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(re)=$&th rise=2 td=956.5625n
meas tran eb when v(re)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(re)=$&t90 fall=2 td=956.5625n
meas tran eb when v(re)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_re_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(r)=$&th rise=1 td=956.5625n
meas tran eb when v(r)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(r)=$&t90 fall=1 td=956.5625n
meas tran eb when v(r)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(r)=$&th rise=2 td=956.5625n
meas tran eb when v(r)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(r)=$&t90 fall=2 td=956.5625n
meas tran eb when v(r)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_r_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(rb)=$&th rise=1 td=956.5625n
meas tran eb when v(rb)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(rb)=$&t90 fall=1 td=956.5625n
meas tran eb when v(rb)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(rb)=$&th rise=2 td=956.5625n
meas tran eb when v(rb)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(rb)=$&t90 fall=2 td=956.5625n
meas tran eb when v(rb)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_rb_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(s1)=$&th rise=1 td=956.5625n
meas tran eb when v(s1)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(s1)=$&t90 fall=1 td=956.5625n
meas tran eb when v(s1)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_s1_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(s1b)=$&th rise=1 td=956.5625n
meas tran eb when v(s1b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(s1b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(s1b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_s1b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(s2)=$&th rise=1 td=956.5625n
meas tran eb when v(s2)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(s2)=$&t90 fall=1 td=956.5625n
meas tran eb when v(s2)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_s2_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(s2b)=$&th rise=1 td=956.5625n
meas tran eb when v(s2b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(s2b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(s2b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_s2b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(f1)=$&th rise=1 td=956.5625n
meas tran eb when v(f1)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(f1)=$&t90 fall=1 td=956.5625n
meas tran eb when v(f1)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_f1_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(f1b)=$&th rise=1 td=956.5625n
meas tran eb when v(f1b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(f1b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(f1b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_f1b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(f2)=$&th rise=1 td=956.5625n
meas tran eb when v(f2)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(f2)=$&t90 fall=1 td=956.5625n
meas tran eb when v(f2)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_f2_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(f2b)=$&th rise=1 td=956.5625n
meas tran eb when v(f2b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(f2b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(f2b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_f2b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(v1)=$&th rise=1 td=956.5625n
meas tran eb when v(v1)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v1)=$&t90 fall=1 td=956.5625n
meas tran eb when v(v1)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v1)=$&th rise=2 td=956.5625n
meas tran eb when v(v1)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v1)=$&t90 fall=2 td=956.5625n
meas tran eb when v(v1)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_v1_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(v1b)=$&th rise=1 td=956.5625n
meas tran eb when v(v1b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v1b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(v1b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v1b)=$&th rise=2 td=956.5625n
meas tran eb when v(v1b)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v1b)=$&t90 fall=2 td=956.5625n
meas tran eb when v(v1b)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_v1b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(v2)=$&th rise=1 td=956.5625n
meas tran eb when v(v2)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v2)=$&t90 fall=1 td=956.5625n
meas tran eb when v(v2)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v2)=$&th rise=2 td=956.5625n
meas tran eb when v(v2)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v2)=$&t90 fall=2 td=956.5625n
meas tran eb when v(v2)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_v2_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(v2b)=$&th rise=1 td=956.5625n
meas tran eb when v(v2b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v2b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(v2b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v2b)=$&th rise=2 td=956.5625n
meas tran eb when v(v2b)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(v2b)=$&t90 fall=2 td=956.5625n
meas tran eb when v(v2b)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_v2b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(t1)=$&th rise=1 td=956.5625n
meas tran eb when v(t1)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(t1)=$&t90 fall=1 td=956.5625n
meas tran eb when v(t1)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(t1)=$&th rise=2 td=956.5625n
meas tran eb when v(t1)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(t1)=$&t90 fall=2 td=956.5625n
meas tran eb when v(t1)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_t1_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(t2)=$&th rise=1 td=956.5625n
meas tran eb when v(t2)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(t2)=$&t90 fall=1 td=956.5625n
meas tran eb when v(t2)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(t2)=$&th rise=2 td=956.5625n
meas tran eb when v(t2)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(t2)=$&t90 fall=2 td=956.5625n
meas tran eb when v(t2)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_t2_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(q1)=$&th rise=1 td=956.5625n
meas tran eb when v(q1)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1)=$&t90 fall=1 td=956.5625n
meas tran eb when v(q1)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1)=$&th rise=2 td=956.5625n
meas tran eb when v(q1)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1)=$&t90 fall=2 td=956.5625n
meas tran eb when v(q1)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_q1_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(q1b)=$&th rise=1 td=956.5625n
meas tran eb when v(q1b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(q1b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1b)=$&th rise=2 td=956.5625n
meas tran eb when v(q1b)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1b)=$&t90 fall=2 td=956.5625n
meas tran eb when v(q1b)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_q1b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(q2)=$&th rise=1 td=956.5625n
meas tran eb when v(q2)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2)=$&t90 fall=1 td=956.5625n
meas tran eb when v(q2)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2)=$&th rise=2 td=956.5625n
meas tran eb when v(q2)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2)=$&t90 fall=2 td=956.5625n
meas tran eb when v(q2)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_q2_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(q2b)=$&th rise=1 td=956.5625n
meas tran eb when v(q2b)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2b)=$&t90 fall=1 td=956.5625n
meas tran eb when v(q2b)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2b)=$&th rise=2 td=956.5625n
meas tran eb when v(q2b)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2b)=$&t90 fall=2 td=956.5625n
meas tran eb when v(q2b)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_q2b_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(q1e)=$&th rise=1 td=956.5625n
meas tran eb when v(q1e)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1e)=$&t90 fall=1 td=956.5625n
meas tran eb when v(q1e)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1e)=$&th rise=2 td=956.5625n
meas tran eb when v(q1e)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q1e)=$&t90 fall=2 td=956.5625n
meas tran eb when v(q1e)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_q1e_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(q2e)=$&th rise=1 td=956.5625n
meas tran eb when v(q2e)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2e)=$&t90 fall=1 td=956.5625n
meas tran eb when v(q2e)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2e)=$&th rise=2 td=956.5625n
meas tran eb when v(q2e)=$&t90 rise=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(q2e)=$&t90 fall=2 td=956.5625n
meas tran eb when v(q2e)=$&th fall=2 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_q2e_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(dp)=$&th rise=1 td=956.5625n
meas tran eb when v(dp)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(dp)=$&t90 fall=1 td=956.5625n
meas tran eb when v(dp)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_dp_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(dpb)=$&th rise=1 td=956.5625n
meas tran eb when v(dpb)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(dpb)=$&t90 fall=1 td=956.5625n
meas tran eb when v(dpb)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_dpb_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(dn)=$&th rise=1 td=956.5625n
meas tran eb when v(dn)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(dn)=$&t90 fall=1 td=956.5625n
meas tran eb when v(dn)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_dn_ns = $&ew"
if ew > emax
  let emax = ew
end
let ew = 0
let ea = -1
let eb = -1
meas tran ea when v(dnb)=$&th rise=1 td=956.5625n
meas tran eb when v(dnb)=$&t90 rise=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
let ea = -1
let eb = -1
meas tran ea when v(dnb)=$&t90 fall=1 td=956.5625n
meas tran eb when v(dnb)=$&th fall=1 td=956.5625n
if ea > 0 & eb > ea
  let et = (eb-ea)*1e9
  if et > ew
    let ew = et
  end
end
echo "tedge_dnb_ns = $&ew"
if ew > emax
  let emax = ew
end
echo "edge_max_ns = $&emax"
* ---- slot widths at 50 % of VDD: S1 (cycle A, from 1367 ns), F1 (cycle A, from 1542 ns) ----
let w1 = 1
let w2 = -1
meas tran w1 when v(s1)=$&hf rise=1 td=1392.1875n
meas tran w2 when v(s1)=$&hf fall=1 td=1392.1875n
let sw = (w2-w1)*1e9
echo "s1_width_ns = $&sw"
let w1 = 1
let w2 = -1
meas tran w1 when v(f1)=$&hf rise=1 td=1542.5000n
meas tran w2 when v(f1)=$&hf fall=1 td=1542.5000n
let fw = (w2-w1)*1e9
echo "f1_width_ns = $&fw"
* ---- transmission-gate gaps: from the later of the falling line's 10 % and its complement's 90 %
* (both halves off) to the earlier of the rising line's 10 % and its complement's 90 % (either half
* starting to conduct); min_gap_tg_ns is the least. Printed beside min_gap_ns, not part of it. ----
let mintg = 1e3
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(q2)=$&th fall=1 td=956.5625n
meas tran xb when v(q2b)=$&t90 rise=1 td=956.5625n
meas tran ya when v(q1)=$&th rise=1 td=956.5625n
meas tran yb when v(q1b)=$&t90 fall=1 td=956.5625n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_q2_q1_a_ns = $&g"
if g < mintg
  let mintg = g
end
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(q2)=$&th fall=1 td=1347.1875n
meas tran xb when v(q2b)=$&t90 rise=1 td=1347.1875n
meas tran ya when v(q1)=$&th rise=1 td=1347.1875n
meas tran yb when v(q1b)=$&t90 fall=1 td=1347.1875n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_q2_q1_b_ns = $&g"
if g < mintg
  let mintg = g
end
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(r)=$&th fall=1 td=1001.5625n
meas tran xb when v(rb)=$&t90 rise=1 td=1001.5625n
meas tran ya when v(s2)=$&th rise=1 td=1001.5625n
meas tran yb when v(s2b)=$&t90 fall=1 td=1001.5625n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_r_s2_ns = $&g"
if g < mintg
  let mintg = g
end
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(r)=$&th fall=1 td=1392.1875n
meas tran xb when v(rb)=$&t90 rise=1 td=1392.1875n
meas tran ya when v(s1)=$&th rise=1 td=1392.1875n
meas tran yb when v(s1b)=$&t90 fall=1 td=1392.1875n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_r_s1_ns = $&g"
if g < mintg
  let mintg = g
end
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(q1)=$&th fall=1 td=1151.8750n
meas tran xb when v(q1b)=$&t90 rise=1 td=1151.8750n
meas tran ya when v(q2)=$&th rise=1 td=1151.8750n
meas tran yb when v(q2b)=$&t90 fall=1 td=1151.8750n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_q1_q2_b_ns = $&g"
if g < mintg
  let mintg = g
end
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(q1)=$&th fall=1 td=1542.5000n
meas tran xb when v(q1b)=$&t90 rise=1 td=1542.5000n
meas tran ya when v(q2)=$&th rise=1 td=1542.5000n
meas tran yb when v(q2b)=$&t90 fall=1 td=1542.5000n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_q1_q2_a_ns = $&g"
if g < mintg
  let mintg = g
end
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(s2)=$&th fall=1 td=1151.8750n
meas tran xb when v(s2b)=$&t90 rise=1 td=1151.8750n
meas tran ya when v(f2)=$&th rise=1 td=1151.8750n
meas tran yb when v(f2b)=$&t90 fall=1 td=1151.8750n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_s2_f2_ns = $&g"
if g < mintg
  let mintg = g
end
let xa = 1
let xb = 1
let ya = -1
let yb = -1
meas tran xa when v(s1)=$&th fall=1 td=1542.5000n
meas tran xb when v(s1b)=$&t90 rise=1 td=1542.5000n
meas tran ya when v(f1)=$&th rise=1 td=1542.5000n
meas tran yb when v(f1b)=$&t90 fall=1 td=1542.5000n
let xo = (xa+xb+abs(xa-xb))/2
let yo = (ya+yb-abs(ya-yb))/2
let g = (yo-xo)*1e9
echo "gap_tg_s1_f1_ns = $&g"
if g < mintg
  let mintg = g
end
echo "min_gap_tg_ns = $&mintg"
let ion = 1
meas tran ion avg i(vdd) from=976.5625n to=1757.8125n
let iu = -ion*1e6
echo "idd_on_ua = $&iu"
let ioff = 1
meas tran ioff avg i(vdd) from=2000n to=2300n
let iu = -ioff*1e6
echo "idd_en_low_ua = $&iu"
let ion = 1
meas tran ion avg i(vddc) from=976.5625n to=1757.8125n
let iu = -ion*1e6
echo "idd_clkgen_on_ua = $&iu"
let ioff = 1
meas tran ioff avg i(vddc) from=2000n to=2300n
let iu = -ioff*1e6
echo "idd_clkgen_en_low_ua = $&iu"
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
