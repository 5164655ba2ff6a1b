clk_order: clkgen alone, loaded as in the modulator; least gap between lines that must not overlap
* CLK from a 200 ohm source with 0.5 ns edges, T = 390.625 ns; EN rises at 100 ns (CLK low) and falls
* at 1.9 us. D/DB come from a kit flip-flop that toggles at Q2's rise, as the comparator's latch does
* (so DP and DN alternate). Loads: each line's real gate load as kit MOS plus a cmim for the wire
* (below).
* Gap: from the falling line's crossing of 10 % of VDD to the rising line's crossing of 10 % (switch off
* to switch starting to conduct), measured in one A and one B cycle (cycles 3 and 4 after EN). A pair
* that is ever above 10 % of VDD together anywhere after cycle 1 sets min_gap_ns to -1; overlap_max_frac is
* the highest level, as a share of VDD, that any such pair reaches together.
* The measures are loops over tables of lines in .control; every time they use follows from tper
* (.csparam) or, for EN's fall, from Ven itself.
.param tper=390.625n
.csparam tper={tper}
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
* Gate width each line drives, um (n NMOS, p PMOS): re 96n, r 168n, rb 336p, s1 s2 474n, s1b s2b 948p,
* f1 f2 448n, f1b f2b 800p, v1 v2 4n + 1p, v1b v2b 4n, t1 t2 48n, q1 6n, q1b 12p, q2 42.74n + 1.12p,
* q2b 84p, q1e 28n, q2e 32n, dp dn 78n, dpb dnb 156p (int1's and int2's switches as widened for the
* path rule, 2026-12-26).
Vmid mid 0 {vdd/2}

XLn_re_0 mid re mid vss sg13_lv_nmos w=48u l=0.13u as=16.32p ad=16.32p ps=96.68u pd=96.68u m=2
XCw_re re vss cap_cmim w=6.32u l=6.32u
XLn_r_0 mid r mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=42
XCw_r r vss cap_cmim w=6.32u l=6.32u
XLp_rb_0 mid rb mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=42
XCw_rb rb vss cap_cmim w=6.32u l=6.32u
XLn_s1_0 mid s1 mid vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=26
XLn_s1_1 mid s1 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=86
XCw_s1 s1 vss cap_cmim w=6.32u l=6.32u
XLp_s1b_0 mid s1b mid vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=26
XLp_s1b_1 mid s1b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=86
XCw_s1b s1b vss cap_cmim w=6.32u l=6.32u
XLn_s2_0 mid s2 mid vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=26
XLn_s2_1 mid s2 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=86
XCw_s2 s2 vss cap_cmim w=6.32u l=6.32u
XLp_s2b_0 mid s2b mid vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=26
XLp_s2b_1 mid s2b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=86
XCw_s2b s2b vss cap_cmim w=6.32u l=6.32u
XLn_f1_0 mid f1 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=100
XLn_f1_1 mid f1 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_f1 f1 vss cap_cmim w=6.32u l=6.32u
XLp_f1b_0 mid f1b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=100
XCw_f1b f1b vss cap_cmim w=6.32u l=6.32u
XLn_f2_0 mid f2 mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=100
XLn_f2_1 mid f2 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_f2 f2 vss cap_cmim w=6.32u l=6.32u
XLp_f2b_0 mid f2b mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=100
XCw_f2b f2b vss cap_cmim w=6.32u l=6.32u
XLn_v1_0 mid v1 mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XLp_v1_1 mid v1 mid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XCw_v1 v1 vss cap_cmim w=6.32u l=6.32u
XLn_v1b_0 mid v1b mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XCw_v1b v1b vss cap_cmim w=6.32u l=6.32u
XLn_v2_0 mid v2 mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XLp_v2_1 mid v2 mid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XCw_v2 v2 vss cap_cmim w=6.32u l=6.32u
XLn_v2b_0 mid v2b mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XCw_v2b v2b vss cap_cmim w=6.32u l=6.32u
XLn_t1_0 mid t1 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_t1 t1 vss cap_cmim w=6.32u l=6.32u
XLn_t2_0 mid t2 mid vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u m=2
XCw_t2 t2 vss cap_cmim w=6.32u l=6.32u
XLn_q1_0 mid q1 mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=12
XCw_q1 q1 vss cap_cmim w=8.16u l=8.16u
XLp_q1b_0 mid q1b mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=12
XCw_q1b q1b vss cap_cmim w=8.16u l=8.16u
XLn_q2_0 mid q2 mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=12
XLn_q2_1 mid q2 mid vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=12
XLn_q2_2 mid q2 mid vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u m=1
XLp_q2_3 mid q2 mid vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u m=1
XCw_q2 q2 vss cap_cmim w=8.16u l=8.16u
XLp_q2b_0 mid q2b mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=12
XLp_q2b_1 mid q2b mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=12
XCw_q2b q2b vss cap_cmim w=8.16u l=8.16u
XLn_q1e_0 mid q1e mid vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XLn_q1e_1 mid q1e mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
XCw_q1e q1e vss cap_cmim w=8.16u l=8.16u
XLn_q2e_0 mid q2e mid vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2
XLn_q2e_1 mid q2e mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
XCw_q2e q2e vss cap_cmim w=8.16u l=8.16u
XLn_dp_0 mid dp mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=1
XLn_dp_1 mid dp mid vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=24
XCw_dp dp vss cap_cmim w=5.16u l=5.16u
XLp_dpb_0 mid dpb mid vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u m=1
XLp_dpb_1 mid dpb mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=24
XCw_dpb dpb vss cap_cmim w=5.16u l=5.16u
XLn_dn_0 mid dn mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=1
XLn_dn_1 mid dn mid vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=24
XCw_dn dn vss cap_cmim w=5.16u l=5.16u
XLp_dnb_0 mid dnb mid vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u m=1
XLp_dnb_1 mid dnb mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=24
XCw_dnb dnb vss cap_cmim w=5.16u l=5.16u
.control
set num_threads=1
save v(re) v(r) v(s1) v(s2) v(f1) v(f2) v(v1) v(v2) v(t1) v(t2) v(q1) v(q1e) v(q2) v(q2e) v(dp) v(dn) v(rb) v(s1b) v(s2b) v(f1b) v(f2b) v(v1b) v(v2b) v(q1b) v(q2b) v(dpb) v(dnb) v(vdd) i(vdd) i(vddc)
tran 0.5n 2.3u
let vd = vecmax(v(vdd))
let th = 0.1*vd
let hf = 0.5*vd
let t90 = 0.9*vd
let dpn = v(dp)+v(dn)
* EN's fall, read from Ven's PWL
let pw = @ven[pwl]
let tenf = pw[6]
* Every measure's vector is unlet first, so that one that fails leaves none and the lines that use it
* stop the run: a failed meas would otherwise keep the value of the line measured before it.
* ---- Gaps in cycles B (CLK rises at 2.5 T) and A (3.5 T), each cycle's in slot order: 4 as CLK
* rises (phase 2 ends; R slot, Q1, DP/DN start), 3 as the R slot ends (S starts), 4 as CLK falls
* (phase 1 ends, phase 2 starts). A name is FALL_RISE[_cycle]: the line that falls, the one that
* rises (dpn is DP + DN), and for Q and D lines the cycle whose phase 2 ends or starts. Slots 0, 4, 7
* and 9, whose lines both have a complement, are transmission gates: gap_tg_ is taken there too. ----
set cycb = ( q2_q1_a q2_dpn_a f1_v1 f1_t1 r_s2 re_s2 v2_s2 q1_q2_b dpn_q2_b s2_f2 t2_f2 )
set cyca = ( q2_q1_b q2_dpn_b f2_v2 f2_t2 r_s1 re_s1 v1_s1 q1_q2_a dpn_q2_a s1_f1 t1_f1 )
let ming = 1e3
let mintg = 1e3
let k = 0
foreach g $cycb $cyca
  * slot j of cycle cy (0 B, 1 A): 20 ns before CLK's rise (j 0-3), 25 ns after it (4-6), 20 ns
  * before its fall (7-10)
  let cy = floor(k/11)
  let j = k - 11*cy
  let td = (2.5 + cy)*tper - 20n + (j ge 4)*45n + (j ge 7)*(tper/2 - 45n)
  strstr n $g _
  strslice fl $g 0 $n
  let n1 = $n + 1
  strslice rl $g $&n1 9
  strstr n $rl _
  if $n ge 0
    strslice rl $rl 0 $n
  end
  unlet tf tr
  meas tran tf when $fl=$&th fall=1 td=td
  meas tran tr when $rl=$&th rise=1 td=td
  let gp = (tr-tf)*1e9
  echo "gap_{$g}_ns = $&gp"
  if gp < ming
    let ming = gp
  end
  * transmission gates: from the later of the falling line's 10 % and its complement's 90 % (both
  * halves off) to the earlier of the rising line's 10 % and its complement's 90 % (either half on)
  if (j eq 0) or (j eq 4) or (j eq 7) or (j eq 9)
    unlet xb yb
    meas tran xb when v({$fl}b)=$&t90 rise=1 td=td
    meas tran yb when v({$rl}b)=$&t90 fall=1 td=td
    let xo = (tf+xb+abs(tf-xb))/2
    let yo = (tr+yb-abs(tr-yb))/2
    let gp = (yo-xo)*1e9
    echo "gap_tg_{$g}_ns = $&gp"
    if gp < mintg
      let mintg = gp
    end
  end
  let k = k + 1
end
* ---- Overlap: the least of each pair that must not overlap, its highest level from 10 ns before
* CLK's rise at 1.5 T to 10 ns before EN's fall ----
set ova = ( q1 q1e q2e q1  r  r  re re s1 s1 s2 s2 v1 v1 v2 v2 t1 t2 dp q2 q2 )
set ovb = ( q2 q2  q1  q2e s1 s2 s1 s2 f1 f2 f1 f2 s1 f1 s2 f2 f1 f2 dn dp dn )
let ov1 = 1.5*tper - 10n
let ov2 = tenf - 10n
let ovmax = 0
let k = 1
while k <= $#ova
  set a = $ova[$&k]
  set b = $ovb[$&k]
  let pr = (v($a)+v($b)-abs(v($a)-v($b)))/2
  unlet ov
  meas tran ov max pr from=ov1 to=ov2
  if ov > ovmax
    let ovmax = ov
  end
  let k = k + 1
end
let ovfrac = ovmax/vd
if ovfrac > 0.1
  let ming = -1
end
echo "overlap_max_frac = $&ovfrac"
echo "min_gap_ns = $&ming"
echo "min_gap_tg_ns = $&mintg"
* ---- Widths at 50 % of VDD: the R slot in cycle B, S1 and F1 in cycle A; and how far each early
* line (RE, Q2E, Q1E) falls ahead of its line ----
let wt = vector(3)
let wt[0] = 2.5*tper - 20n
let wt[1] = 3.5*tper + 25n
let wt[2] = 4*tper - 20n
let k = 0
foreach ln r s1 f1
  let td = wt[k]
  unlet w1 w2
  meas tran w1 when v($ln)=$&hf rise=1 td=td
  meas tran w2 when v($ln)=$&hf fall=1 td=td
  let wn = (w2-w1)*1e9
  echo "{$ln}_width_ns = $&wn"
  let k = k + 1
end
set le = ( re q2e q1e )
set lm = ( r  q2  q1 )
compose lk values 2.5 2.5 3
let k = 1
while k <= $#le
  set a = $le[$&k]
  set b = $lm[$&k]
  let td = lk[k-1]*tper - 20n
  unlet e1 e2
  meas tran e1 when v($a)=$&hf fall=1 td=td
  meas tran e2 when v($b)=$&hf fall=1 td=td
  let el = (e2-e1)*1e9
  echo "{$a}_lead_ns = $&el"
  let k = k + 1
end
* ---- 10-90 % edges from 20 ns before CLK's rise at 2.5 T (cycles B and A): rises and falls 1-2 of the
* lines that pulse every cycle, rise 1 and fall 1 of the A/B- or D-gated lines (their second pulse
* is cut by EN's fall); the slowest edge of each line as tedge_LINE_ns, of all lines as edge_max_ns ----
set every = ( re r rb v1 v1b v2 v2b t1 t2 q1 q1b q2 q2b q1e q2e )
set gated = ( s1 s1b s2 s2b f1 f1b f2 f2b dp dpb dn dnb )
let te = 2.5*tper - 20n
let emax = 0
let k = 0
foreach ln $every $gated
  let ew = 0
  foreach e 1 2
    if ($e eq 1) or (k lt $#every)
      foreach dir rise fall
        unlet ea eb
        meas tran ea when v($ln)=$&th $dir=$e td=te
        meas tran eb when v($ln)=$&t90 $dir=$e td=te
        let et = abs(eb-ea)*1e9
        if et > ew
          let ew = et
        end
      end
    end
  end
  echo "tedge_{$ln}_ns = $&ew"
  if ew > emax
    let emax = ew
  end
  let k = k + 1
end
echo "edge_max_ns = $&emax"
* ---- Supply current, with EN high over cycles 3 and 4 (CLK's rise at 2.5 T to its rise at 4.5 T) and
* with EN low from 100 ns after its fall to the end: all of VDD (idd_*), and clkgen's own pin
* (idd_clkgen_*). meas reads a vector to seven digits: the half picosecond keeps the sample on CLK's
* rise at 4.5 T inside the window ----
let ton1 = 2.5*tper
let ton2 = 4.5*tper + 0.5p
let toff = tenf + 100n
set isrc = ( vdd vddc )
set inam = ( idd idd_clkgen )
let k = 1
while k <= $#isrc
  set s = $isrc[$&k]
  set nm = $inam[$&k]
  unlet ion ioff
  meas tran ion avg i($s) from=ton1 to=ton2
  meas tran ioff avg i($s) from=toff
  let iu = -ion*1e6
  echo "{$nm}_on_ua = $&iu"
  let iu = -ioff*1e6
  echo "{$nm}_en_low_ua = $&iu"
  let k = k + 1
end
* ---- EN low: the highest active-high line and the lowest complement (EN holds every switch open) ----
let offmax = 0
foreach ln re r s1 s2 f1 f2 v1 v2 t1 t2 q1 q1e q2 q2e dp dn
  unlet mx
  meas tran mx max v($ln) from=toff
  if mx > offmax
    let offmax = mx
  end
end
let offmin = vd
foreach ln rb s1b s2b f1b f2b v1b v2b q1b q2b dpb dnb
  unlet mn
  meas tran mn min v($ln) from=toff
  if mn < offmin
    let offmin = mn
  end
end
let lo = offmax*1e3
let hi = (vd-offmin)*1e3
echo "en_low_line_max_mv = $&lo"
echo "en_low_comp_drop_mv = $&hi"
.endc
.end
