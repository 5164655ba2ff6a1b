sw_ron: every switch kind of gain2 (6 pF), int1 and int2 at its level; path time constants
* Part 1 (DC): each transmission gate and single-device switch with its gate at VDD (PMOS at VSS),
* 10 mV across it, swept over its terminal's range: U (bottom plates to the stage output) VCM +- 0.3 V,
* VIN VCM +- 0.25 V (common mode +- 0.1 V, FS +- 0.15 V a side), X1 VCM +- 0.1 V; fixed levels VCM,
* VICM, VREFP/N = VCM +- 0.3 V, VR8P/N = VCM +- 0.0375 V. Each figure is the worst Ron over the range.
* VICM is the bias block's level as bias_start measured it (docs/results.md: 0.326 V ss_cold,
* 0.358 V tt, 0.382 V ff_hot).
* Part 2 (transient: a DC operating point cannot charge a boot capacitor): cells/sw_boot.sp as the
* gain stage's VCM switch (boot terminal A at VCM): Ron at the end of a closed phase, the charge it
* leaves on a 1 pF cmim (nominal) when it opens, delay from CK's rise to the gate at 90 % of its
* boosted level, and the device stress (N11) with its other terminal on 6 pF precharged by a bench
* switch to 0.1 V and to VDD - 0.1 V in alternate open phases (U clipped at the OTA's rails at a
* 1.2 FS overload). At 1.32 V (ff_hot) the stress transient is rerun at -40 C (option temp).
* Stress figures over the booster's 8 MOS: boot_gc_on_max_v, the largest gate-to-channel voltage of
* a conducting device (max of Vgs, Vgd for NMOS, Vsg, Vdg for PMOS, where that exceeds 0.25 V);
* boot_vds_on_max_v, |Vds| while conducting; boot_junc_max_v, the largest reverse bias of any
* source/drain junction; boot_vgb_off_max_v, |Vgb| of devices while off; boot_g_max_v, the gate.
* Limits (architecture): conducting devices <= VDD + 0.1 V; off devices' junctions and gate-to-bulk
* inside the kit's lv ratings (sg13g2_moslv_parm.lib: 1.6 V).
* Part 3: each charge path's time constant, tau = sum(Ron) * C * 1.1 (cmim bcs) + the driving OTA's
* loop time constant, and residue exp(-slot/tau), against the shortest slot the path gets: the
* clock contract's minimum widths (architecture; clk_order holds them as rows clk_r_slot,
* clk_phase1, clk_phase2 at every corner): R slot 28 ns (RE, the early line, ends up to about 1.4 ns
* sooner: a residue in the 1e-6 range either way), phase 1 (S) 135 ns, phase 2 (F, and Q2E for the
* integrators' sampling) 175 ns, the integrators' phase 1 (Q1E) 166 ns (the R slot, a 3 ns gap and
* phase 1). The same slots at every corner. OTA loop time constants 1/(2 pi f_c), f_c each phase's
* differential loop crossover at the OTA loop contract's minimum for the corner (project rows fc_* on
* the stab benches, signoff/argent_delta.toml, which hold each OTA to it; the .param lines ft*
* below). The rule is tau <= slot / 10 (residue <= 4.5e-5); each corner's figures use that corner's
* Ron and OTA time constants.
* The measures are loops in .control over tables of switches, booster devices and paths; Part 2's
* times follow from VCK's pulse.
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.csparam vsup={vdd}
.param vcm={vdd/2}
.param vicm={vdd < 1.1 ? 0.326 : (vdd > 1.3 ? 0.382 : 0.358)}
* OTA loop crossovers (Hz) at the contract's minimums, ss_cold : ff_hot : tt: ota_g2 amplify (a) and
* phase 1 (p1), ota_i1 integrating (i) and holding (h), ota_i2 integrating
.param ftg2a={vdd < 1.1 ? 10.6e6 : (vdd > 1.3 ? 18.4e6 : 14.5e6)}
.param ftg2p1={vdd < 1.1 ? 12.0e6 : (vdd > 1.3 ? 20.1e6 : 15.7e6)}
.param fti1i={vdd < 1.1 ? 11.3e6 : (vdd > 1.3 ? 16.6e6 : 13.9e6)}
.param fti1h={vdd < 1.1 ? 14.3e6 : (vdd > 1.3 ? 18.3e6 : 15.8e6)}
.param fti2i={vdd < 1.1 ? 12.6e6 : (vdd > 1.3 ? 22.3e6 : 17.5e6)}
.csparam tg2a={1/(6.283185307*ftg2a)}
.csparam tg2p1={1/(6.283185307*ftg2p1)}
.csparam ti1i={1/(6.283185307*fti1i)}
.csparam ti1h={1/(6.283185307*fti1h)}
.csparam ti2i={1/(6.283185307*fti2i)}
VDDS vdd 0 {vdd}

* ---- Part 1: level sources; each switch's far side through its own 10 mV source ----
VLU lu 0 {vcm}
VLI li 0 {vcm}
VLX lx 0 {vcm}
VLC lc 0 {vcm}
VLV lv 0 {vicm}
VLRN lrn 0 {vcm-0.3}
VLRP lrp 0 {vcm+0.3}
VL8P l8p 0 {vcm+0.0375}
VL8N l8n 0 {vcm-0.0375}
* gain2 (cells/gain2.sp; sw_boot comes with it): input TG 65u/130u (13 x 5u/10u), feedback TG 172u/344u (43 x 4u/8u), flip
* TG 148u/296u (37 x 4u/8u), outputs to VCM TG 84u/168u (21 x 4u/8u), tops (own ground and crossed) NMOS 24u, grounds to VICM (RE) NMOS 48u
VMIN bin li 0.01
XIN li bin vdd 0 vdd 0 gain2_tg wn=5u wp=10u m=13
VMFB bfb lu 0.01
XFB lu bfb vdd 0 vdd 0 gain2_tg wn=4u wp=8u m=43
VMFL bfl lu 0.01
XFL lu bfl vdd 0 vdd 0 gain2_tg wn=4u wp=8u m=37
VMRO bro lc 0.01
XRO lc bro vdd 0 vdd 0 gain2_tg wn=4u wp=8u m=21
VMT bt lv 0.01
XT lv bt vdd 0 gain2_ns wn=24u
VMRE bre lv 0.01
XRE lv bre vdd 0 gain2_ns wn=48u
* int1 (cells/int1.sp): sampling TG 52u/104u (13 x 4u/8u), top NMOS 10u, DAC NMOS 6u to VREFN, PMOS 12u to
* VREFP, top to the ground NMOS 8u
VMSU bsu lu 0.01
XSU lu bsu vdd 0 vdd 0 int1_tg wn=4u wp=8u m=13
VMST1 bst1 lv 0.01
XST1 lv bst1 vdd 0 int1_ns wn=10u
VMDN bdn lrn 0.01
XDN lrn bdn vdd 0 int1_ns wn=6u
VMDP bdp lrp 0.01
XDP lrp bdp 0 vdd int1_ps wp=12u
VMIT1 bit1 lv 0.01
XIT1 lv bit1 vdd 0 int1_ns wn=8u
* int2 (cells/int2.sp): sampling TG 18u/36u (6 x 3u/6u), VR8 TGs 36u/72u (12 x 3u/6u), tops NMOS 6u
VMSX bsx lx 0.01
XSX lx bsx vdd 0 vdd 0 int2_tg wn=3u wp=6u m=6
VM8P b8p l8p 0.01
X8P l8p b8p vdd 0 vdd 0 int2_tg wn=3u wp=6u m=12
VM8N b8n l8n 0.01
X8N l8n b8n vdd 0 vdd 0 int2_tg wn=3u wp=6u m=12
VMST2 bst2 lv 0.01
XST2 lv bst2 vdd 0 int2_ns wn=6u

* ---- Part 2: the bootstrapped VCM switch (cells/sw_boot.sp as gain2 has it: ws 18u, boot cap 6.5u square, P's cap 3.8u) ----
.param tper=390.625n
VCK ck 0 PULSE(0 {vdd} 50n 0.5n 0.5n 150n {tper})
VCKB ckb 0 PULSE({vdd} 0 50n 0.5n 0.5n 150n {tper})
VBA ba 0 {vcm}
* Ron: far side at VCM + 10 mV
VBR bbr 0 {vcm+0.01}
XBR ba bbr ck ckb vdd 0 sw_boot ws=18u cbw=6.5u cpw=3.8u
* charge injection: far side on 1 pF
XBQ ba bbq ck ckb vdd 0 sw_boot ws=18u cbw=6.5u cpw=3.8u
XCQ bbq 0 cap_cmim w=25.8u l=25.8u
* stress: far side on 6 pF, precharged by a bench switch between 250 and 350 ns of every period,
* to 0.1 V and VDD - 0.1 V in alternate periods
XBS ba bbs ck ckb vdd 0 sw_boot ws=18u cbw=6.5u cpw=3.8u
XCS bbs 0 cap_cmim w=63.2u l=63.2u
VPRE vpre 0 PULSE(0.1 {vdd-0.1} 0 1n 1n {tper} {2*tper})
VPCTL pctl 0 PULSE(0 1 250n 1n 1n 100n {tper})
SPRE bbs vpre pctl 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=20 roff=1e12

.control
set num_threads=1
* What the parts carry from one analysis to the next (each opens a plot) is kept in vectors of the
* const plot; a vector that a failed analysis or measure leaves undefined stops the run with an
* error.
setplot const
let vcm = vsup/2
* ---- Part 1: Ron (kohm) = 10 mV / |I| in each switch's meter, the worst over its level's sweep
* (VLU, VLI, VLX: VCM +- 0.3, 0.25, 0.1 V in 10 mV steps) or at the operating point (op). Table:
* level (rlv), meter (rmt), name (rnm; printed as ron_NAME_kohm where rpr is 1). fb_vcm (the
* feedback TG at VCM) goes into ron_fb_vcm_kohm; VR8P and VR8N into ron_i2_vr8_kohm, the higher ----
set lvs = ( vlu vli vlx op )
compose lvh values 0.3 0.25 0.1 0
set rlv = ( vlu   vlu   vlu  vli   vlx  op     op     op     op    op     op      op      op    op      op      op     )
set rmt = ( vmfb  vmfl  vmsu vmin  vmsx vmfb   vmro   vmt    vmre  vmst1  vmdn    vmdp    vmit1 vm8p    vm8n    vmst2  )
set rnm = ( g2_fb g2_fl i1_s g2_in i2_s fb_vcm g2_out g2_top g2_re i1_top i1_dacn i1_dacp i1_it i2_vr8p i2_vr8n i2_top )
set rpr = ( 1     1     1    1     1    0      1      1      1     1      1       1       1     0       0       1      )
* each Ron is kept as printed ($&, six digits): Part 3's paths take that value
foreach n $rnm i2_vr8 g2_v_boot
  let ron_$n = 0
end
let j = 1
while j le $#lvs
  set l = $lvs[$&j]
  if j lt $#lvs
    let lo = vcm - lvh[j-1]
    let hi = vcm + lvh[j-1]
    dc $l $&lo $&hi 0.01
  else
    op
  end
  let k = 1
  while k le $#rmt
    strcmp other $rlv[$&k] $l
    if $other eq 0
      set m = $rmt[$&k]
      set n = $rnm[$&k]
      unlet v1
      let v1 = vecmax(1e-5/abs(i($m)))
      let ron_$n = $&v1
      if $rpr[$&k] eq 1
        echo "ron_{$n}_kohm = $&v1"
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
let ron_i2_vr8 = ron_i2_vr8p
if ron_i2_vr8n gt ron_i2_vr8
  let ron_i2_vr8 = ron_i2_vr8n
end
echo "ron_i2_vr8_kohm = $&ron_i2_vr8"

* ---- Part 2: transient (the level sources above stay at their DC values). Times follow from VCK:
* its third closed phase (CK high) from td + 2 T to td + 2 T + tr + pw, 831-981 ns ----
save v(ck) v(ckb) v(ba) v(bbs) v(bbq) v(xbr.g) i(VBR)
+ v(xbs.g) v(xbs.cbot) v(xbs.ct) v(xbs.p) v(vdd)
tran 0.1n 1.6u
let pk = @vck[pulse]
let tend = pk[2] + 2*pk[6] + pk[3] + pk[5]
* Ron and the gate near the end of the closed phase (975 ns), the charge left on 1 pF from there to
* 1100 ns, when it is open
let tron = tend - 6.75n
let tqo = tron + 125n
let vdv = v(vdd)[0]
let hf = vdv/2
let iv = abs(i(VBR))
unlet ionb gfin tck tg tckb tgo qa qb
meas tran ionb find iv at=tron
meas tran gfin find v(xbr.g) at=tron
let ronb = 0.01/ionb/1000
let ron_g2_v_boot = $&ronb
echo "ron_g2_v_boot_kohm = $&ronb"
let gboost = gfin - vcm
echo "boot_g_minus_a_v = $&gboost"
* delays: CK's rise to the gate at 90 % of its boost, CKB's rise to the gate back at VCM
let gth = vcm + 0.9*(gfin - vcm)
meas tran tck when v(ck)=$&hf rise=3
meas tran tg when v(xbr.g)=$&gth rise=3
let ton = (tg - tck)*1e9
echo "boot_t_on_ns = $&ton"
meas tran tckb when v(ckb)=$&hf rise=3
meas tran tgo when v(xbr.g)=$&vcm fall=3
let toff = (tgo - tckb)*1e9
echo "boot_t_off_ns = $&toff"
meas tran qa find v(bbq) at=tron
meas tran qb find v(bbq) at=tqo
let qinj = (qb - qa)*1e-12*1e15
echo "boot_qinj_fc = $&qinj"

* stress figures of XBS over 0.4-1.6 us (from after the first period's precharge); a second pass
* at -40 C at 1.32 V. Each device: drain, gate, source, bulk and type (n 1, p -1); XMB and XMPD are
* gated by G, XMPU by CK, XMG and XMD by CKB, XMC by G, XMT by P.
set dvn = ( ms  mb  mg  md  mc  mt  mpu mpd )
set dvd = ( va  vcb vcb vg  vct vg  vp  vp  )
set dvg = ( vg  vg  vkb vkb vg  vp  vk  vg  )
set dvs = ( vb  va  vz  vcb vd0 vct vd0 vcb )
set dvb = ( vz  vz  vz  vz  vct vct vd0 vz  )
set dvt = ( 1   1   1   1   -1  -1  -1  1   )
set st_suffix = ""
foreach pass 1 2
  if $pass eq 2
    if vsup le 1.3
      break
    end
    set st_suffix = "_m40"
    option temp=-40
    tran 0.1n 1.6u
  end
  let w = time gt 0.4u
  let va = v(ba)
  let vb = v(bbs)
  let vg = v(xbs.g)
  let vcb = v(xbs.cbot)
  let vct = v(xbs.ct)
  let vp = v(xbs.p)
  let vk = v(ck)
  let vkb = v(ckb)
  let vd0 = v(vdd)
  let vz = 0*vd0
  let gcmax = 0
  let vdsmax = 0
  let jmax = 0
  let gbmax = 0
  let k = 1
  while k le $#dvn
    set xd = $dvd[$&k]
    set xg = $dvg[$&k]
    set xs = $dvs[$&k]
    set xb = $dvb[$&k]
    let ty = $dvt[$&k]
    let e1 = ty*($xg - $xs)
    let e2 = ty*($xg - $xd)
    let gc = (e1 + e2 + abs(e1 - e2))/2
    let on = gc gt 0.25
    let m1 = vecmax(w*on*gc)
    let m2 = vecmax(w*on*abs($xd - $xs))
    let j1 = ty*($xd - $xb)
    let j2 = ty*($xs - $xb)
    let jj = (j1 + j2 + abs(j1 - j2))/2
    let m3 = vecmax(w*jj)
    let m4 = vecmax(w*(1 - on)*abs($xg - $xb))
    echo "boot device $dvn[$&k]$st_suffix: gc_on $&m1 vds_on $&m2 junction $&m3 vgb_off $&m4"
    if m1 gt gcmax
      let gcmax = m1
    end
    if m2 gt vdsmax
      let vdsmax = m2
    end
    if m3 gt jmax
      let jmax = m3
    end
    if m4 gt gbmax
      let gbmax = m4
    end
    let k = k + 1
  end
  let gm = vecmax(w*vg)
  echo "boot_gc_on_max_v$st_suffix = $&gcmax"
  echo "boot_vds_on_max_v$st_suffix = $&vdsmax"
  echo "boot_junc_max_v$st_suffix = $&jmax"
  echo "boot_vgb_off_max_v$st_suffix = $&gbmax"
  echo "boot_g_max_v$st_suffix = $&gm"
  * margin to the conducting-device limit VDD + 0.1 V (project row boot_stress), the lesser of the
  * gate-to-channel and |Vds| maxima
  let smg = 1000*(vsup + 0.1 - gcmax)
  if 1000*(vsup + 0.1 - vdsmax) lt smg
    let smg = 1000*(vsup + 0.1 - vdsmax)
  end
  echo "boot_on_margin_mv$st_suffix = $&smg"
end

* project row sw_ron_vcm: output, feedback and VCM switches of the gain stage at VCM
let rvcm = ron_fb_vcm
foreach n g2_out g2_v_boot
  if ron_$n gt rvcm
    let rvcm = ron_$n
  end
end
echo "ron_fb_vcm_kohm = $&rvcm"

* ---- Part 3: paths (ohm, F, s). Each Ron as printed, in ohm; the DAC device is the weaker of
* VREFP/VREFN ----
let ron_i1_dac = ron_i1_dacn
if ron_i1_dacp gt ron_i1_dacn
  let ron_i1_dac = ron_i1_dacp
end
foreach n g2_in g2_fb g2_fl g2_top g2_re g2_v_boot i1_s i1_top i1_dac i1_it i2_s i2_top i2_vr8
  let r_$n = ron_$n*1000
end
* each path's sum of Ron:
* g2_r, the R slot: V (bootstrapped, to VCM) + T (top to its ground) + RE, which carries both
* capacitors of its ground (counted twice); no OTA in the path
let rs_g2_r = r_g2_v_boot + r_g2_top + 2*r_g2_re
* g2_in, phase 1 input: 500 ohm source + input TG + top switch (the source drives it)
let rs_g2_in = 500 + r_g2_in + r_g2_top
* g2_fb, phase 1 feedback: storing pair's bottom to the output + top on its ground
let rs_g2_fb = r_g2_fb + r_g2_top
* g2_fl, phase 2 flip: bottom to the output + crossed top (24u NMOS as T)
let rs_g2_fl = r_g2_fl + r_g2_top
* g2_v, phase 2 storing pair's dump: bottom to VCM (bootstrapped) + top on its ground
let rs_g2_v = r_g2_v_boot + r_g2_top
* i1_s, int1 sampling U: TG + top to VICM
let rs_i1_s = r_i1_s + r_i1_top
* i1_d, int1 phase 1: DAC device + top into the ground
let rs_i1_d = r_i1_dac + r_i1_it
* i2_s, int2 sampling X1: TG + top to VICM
let rs_i2_s = r_i2_s + r_i2_top
* i2_d, int2 phase 1: VR8 TG + top into the ground (6u NMOS, as the sampling top)
let rs_i2_d = r_i2_vr8 + r_i2_top
* Table: path, capacitor (cmim bcs, x 1.1), the driving OTA's loop time constant (0: none), slot:
* ota_g2 in phase 1 for g2_fb, in its amplify phase for g2_fl, g2_v and i1_s; ota_i1 integrating
* for i1_d, holding for i2_s; ota_i2 integrating for i2_d
let c6 = 6p*1.1
let c2 = 2p*1.1
let c1 = 1p*1.1
set pn = ( g2_r g2_in g2_fb g2_fl g2_v i1_s i1_d i2_s i2_d )
set pc = ( c6   c6    c6    c6    c6   c2   c2   c1   c1   )
set po = ( 0    0     tg2p1 tg2a  tg2a tg2a ti1i ti1h ti2i )
set ps = ( 28n  135n  135n  175n  175n 175n 166n 175n 166n )
let pmax = 0
let k = 1
while k le $#pn
  set p = $pn[$&k]
  unlet tau res
  let tau = rs_{$p}*$pc[$&k] + $po[$&k]
  let res = exp(-$ps[$&k]/tau)
  let tn = tau*1e9
  echo "path_{$p}_tau_ns = $&tn"
  echo "path_{$p}_res = $&res"
  if res > pmax
    let pmax = res
  end
  let k = k + 1
end
* the worst path residue of the three stages (project row sw_path)
echo "path_max_res = $&pmax"
.endc
.end
