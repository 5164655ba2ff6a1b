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
* loop time constant, and residue exp(-slot/tau), against the shortest slot the path gets. Slots:
* clk_order lines measured at 50 %: RE 36.6 ns (ff_hot, bcs: the shortest R slot; scratch run of
* clk_order, 2026-12-23), S1 (gain2's phase 1) 101.7 ns and F1 184.5 ns (clk_order s1_width_ns and
* f1_width_ns at ss_cold with this revision's clkgen, 2026-12-23), Q2E 182.0 ns, Q1E 183.3 ns
* (ss_cold, scratch run); the shortest of the corners is used at every corner. OTA loop time
* constants 1/(2 pi f_c), f_c each phase's differential loop crossover, typed in per corner from
* the stab benches (2026-12-23, schematic, this revision's OTAs): ota_g2 amplify (stab_g2 fd2) 17.67
* / 13.20 / 23.13 MHz and phase 1 (fd1) 19.19 / 14.24 / 25.46 MHz; ota_i1 integrating (stab_i1
* ugf_mhz) 10.52 / 11.85 / 9.41 MHz and holding (ugf_ph2_mhz) 13.10 / 20.82 / 11.42 MHz; ota_i2
* integrating (stab_i2 ugf_mhz, the two-stage ota_i2, 2026-12-24, schematic) 9.15 / 10.99 / 8.79 MHz
* (tt / ss_cold / ff_hot). They are constants
* here: a change to an OTA needs them typed in again. The rule is tau <= slot / 10 (residue <=
* 4.5e-5); each corner's figures use that corner's Ron and OTA time constants.
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.csparam vsup={vdd}
.param vcm={vdd/2}
.param vicm={vdd < 1.1 ? 0.326 : (vdd > 1.3 ? 0.382 : 0.358)}
* OTA loop time constants of this corner (see above), in seconds
.param ftg2a={vdd < 1.1 ? 13.20e6 : (vdd > 1.3 ? 23.13e6 : 17.67e6)}
.param ftg2p1={vdd < 1.1 ? 14.24e6 : (vdd > 1.3 ? 25.46e6 : 19.19e6)}
.param fti1i={vdd < 1.1 ? 11.85e6 : (vdd > 1.3 ? 9.41e6 : 10.52e6)}
.param fti1h={vdd < 1.1 ? 20.82e6 : (vdd > 1.3 ? 11.42e6 : 13.10e6)}
.param fti2i={vdd < 1.1 ? 10.99e6 : (vdd > 1.3 ? 8.79e6 : 9.15e6)}
.csparam tg2a={1/(6.283185307*ftg2a)}
.csparam tg2p1={1/(6.283185307*ftg2p1)}
.csparam ti1i={1/(6.283185307*fti1i)}
.csparam ti1h={1/(6.283185307*fti1h)}
.csparam ti2i={1/(6.283185307*fti2i)}
.csparam vicmv={vicm}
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
* int1 (cells/int1.sp): sampling TG 52u/104u (13 x 4u/8u), top NMOS 10u, DAC NMOS 2u to VREFN, PMOS 4u to
* VREFP, top to the ground NMOS 4u
VMSU bsu lu 0.01
XSU lu bsu vdd 0 vdd 0 int1_tg wn=4u wp=8u m=13
VMST1 bst1 lv 0.01
XST1 lv bst1 vdd 0 int1_ns wn=10u
VMDN bdn lrn 0.01
XDN lrn bdn vdd 0 int1_ns wn=2u
VMDP bdp lrp 0.01
XDP lrp bdp 0 vdd int1_ps wp=4u
VMIT1 bit1 lv 0.01
XIT1 lv bit1 vdd 0 int1_ns wn=4u
* int2 (cells/int2.sp): sampling TG 9u/18u (3 x 3u/6u), VR8 TGs 6u/12u (2 x 3u/6u), tops NMOS 2u
VMSX bsx lx 0.01
XSX lx bsx vdd 0 vdd 0 int2_tg wn=3u wp=6u m=3
VM8P b8p l8p 0.01
X8P l8p b8p vdd 0 vdd 0 int2_tg wn=3u wp=6u m=2
VM8N b8n l8n 0.01
X8N l8n b8n vdd 0 vdd 0 int2_tg wn=3u wp=6u m=2
VMST2 bst2 lv 0.01
XST2 lv bst2 vdd 0 int2_ns wn=2u

* ---- Part 2: the bootstrapped VCM switch (cells/sw_boot.sp, ws 18u, boot cap 8u square) ----
.param tper=390.625n
VCK ck 0 PULSE(0 {vdd} 50n 0.5n 0.5n 150n {tper})
VCKB ckb 0 PULSE({vdd} 0 50n 0.5n 0.5n 150n {tper})
VBA ba 0 {vcm}
* Ron: far side at VCM + 10 mV
VBR bbr 0 {vcm+0.01}
XBR ba bbr ck ckb vdd 0 sw_boot ws=18u cbw=8u
* charge injection: far side on 1 pF
XBQ ba bbq ck ckb vdd 0 sw_boot ws=18u cbw=8u
XCQ bbq 0 cap_cmim w=25.8u l=25.8u
* stress: far side on 6 pF, precharged by a bench switch between 250 and 350 ns of every period,
* to 0.1 V and VDD - 0.1 V in alternate periods
XBS ba bbs ck ckb vdd 0 sw_boot ws=18u cbw=8u
XCS bbs 0 cap_cmim w=63.2u l=63.2u
VPRE vpre 0 PULSE(0.1 {vdd-0.1} 0 1n 1n {tper} {2*tper})
VPCTL pctl 0 PULSE(0 1 250n 1n 1n 100n {tper})
SPRE bbs vpre pctl 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=20 roff=1e12

.control
set num_threads=1
let vcm = vsup/2
let lo = vcm - 0.3
let hi = vcm + 0.3
* U range
dc VLU $&lo $&hi 0.01
let r = 1e-5/abs(i(VMFB))
let v1 = vecmax(r)
set ron_fb = "$&v1"
let r = 1e-5/abs(i(VMFL))
let v1 = vecmax(r)
set ron_fl = "$&v1"
let r = 1e-5/abs(i(VMSU))
let v1 = vecmax(r)
set ron_su = "$&v1"
* VIN range
let lo = vcm - 0.25
let hi = vcm + 0.25
dc VLI $&lo $&hi 0.01
let r = 1e-5/abs(i(VMIN))
let v1 = vecmax(r)
set ron_in = "$&v1"
* X1 range
let lo = vcm - 0.1
let hi = vcm + 0.1
dc VLX $&lo $&hi 0.01
let r = 1e-5/abs(i(VMSX))
let v1 = vecmax(r)
set ron_sx = "$&v1"
* fixed levels
op
let v1 = 1e-5/abs(i(VMFB))
set ron_fb_vcm = "$&v1"
let v1 = 1e-5/abs(i(VMRO))
set ron_out = "$&v1"
let v1 = 1e-5/abs(i(VMT))
set ron_t = "$&v1"
let v1 = 1e-5/abs(i(VMRE))
set ron_re = "$&v1"
let v1 = 1e-5/abs(i(VMST1))
set ron_st1 = "$&v1"
let v1 = 1e-5/abs(i(VMDN))
set ron_dn = "$&v1"
let v1 = 1e-5/abs(i(VMDP))
set ron_dp = "$&v1"
let v1 = 1e-5/abs(i(VMIT1))
set ron_it1 = "$&v1"
let v1 = 1e-5/abs(i(VM8P))
let v2 = 1e-5/abs(i(VM8N))
if v2 gt v1
  let v1 = v2
end
set ron_vr8 = "$&v1"
let v1 = 1e-5/abs(i(VMST2))
set ron_st2 = "$&v1"

* Part 2: transient (the level sources above stay at their DC values)
save v(ck) v(ckb) v(ba) v(bbs) v(bbq) v(xbr.g) i(VBR)
+ v(xbs.g) v(xbs.cbot) v(xbs.ct) v(xbs.p) v(vdd)
tran 0.1n 1.6u
let vdv = v(vdd)[0]
let hf = vdv/2
let iv = abs(i(VBR))
* closed 831-981 ns (third period): Ron at 975 ns
let ionb = 1
meas tran ionb find iv at=975n
let v1 = 0.01/ionb/1000
set ron_boot = "$&v1"
let gfin = 1
meas tran gfin find v(xbr.g) at=975n
let gt = vcm + 0.9*(gfin - vcm)
let tck = 1
let tg = 0
meas tran tck when v(ck)=$&hf rise=3
meas tran tg when v(xbr.g)=$&gt rise=3
let v1 = (tg - tck)*1e9
set t_on = "$&v1"
let tckb = 1
let tgo = 0
meas tran tckb when v(ckb)=$&hf rise=3
meas tran tgo when v(xbr.g)=$&vcm fall=3
let v1 = (tgo - tckb)*1e9
set t_off = "$&v1"
let qa = 0
let qb = 0
meas tran qa find v(bbq) at=975n
meas tran qb find v(bbq) at=1100n
let v1 = (qb - qa)*1e-12*1e15
set q_inj = "$&v1"
let v1 = gfin - vcm
set g_boost = "$&v1"

* stress figures of XBS over 0.4-1.6 us; called again at -40 C at 1.32 V
set st_suffix = ""
set st_pass = 1
label stress
let tt = time
let w = tt gt 0.4u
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
* each device: d g s b and type (n: 1, p: -1), in the order XMS XMB XMG XMD XMC XMT XMPU XMPD
foreach k 1 2 3 4 5 6 7 8
  if $k eq 1
    set dv = ms
    let xd = va
    let xg = vg
    let xs = vb
    let xb = vz
    let ty = 1
  end
  if $k eq 2
    set dv = mb
    let xd = vcb
    let xg = vg
    let xs = va
    let xb = vz
    let ty = 1
  end
  if $k eq 3
    set dv = mg
    let xd = vcb
    let xg = vkb
    let xs = vz
    let xb = vz
    let ty = 1
  end
  if $k eq 4
    set dv = md
    let xd = vg
    let xg = vkb
    let xs = vcb
    let xb = vz
    let ty = 1
  end
  if $k eq 5
    set dv = mc
    let xd = vct
    let xg = vg
    let xs = vd0
    let xb = vct
    let ty = -1
  end
  if $k eq 6
    set dv = mt
    let xd = vg
    let xg = vp
    let xs = vct
    let xb = vct
    let ty = -1
  end
  if $k eq 7
    set dv = mpu
    let xd = vp
    let xg = vk
    let xs = vd0
    let xb = vd0
    let ty = -1
  end
  if $k eq 8
    set dv = mpd
    let xd = vp
    let xg = vk
    let xs = vcb
    let xb = vz
    let ty = 1
  end
  let e1 = ty*(xg - xs)
  let e2 = ty*(xg - xd)
  let gc = (e1 + e2 + abs(e1 - e2))/2
  let on = gc gt 0.25
  let m1 = vecmax(w*on*gc)
  let m2 = vecmax(w*on*abs(xd - xs))
  let j1 = ty*(xd - xb)
  let j2 = ty*(xs - xb)
  let jj = (j1 + j2 + abs(j1 - j2))/2
  let m3 = vecmax(w*jj)
  let m4 = vecmax(w*(1 - on)*abs(xg - xb))
  echo "boot device $dv$st_suffix: gc_on $&m1 vds_on $&m2 junction $&m3 vgb_off $&m4"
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
if $st_pass eq 1
  if vsup gt 1.3
    set st_pass = 2
    set st_suffix = "_m40"
    option temp=-40
    tran 0.1n 1.6u
    goto stress
  end
end

* ---- Part 3: paths (ohm, F, s) ----
let rin = $ron_in*1000
let rfb = $ron_fb*1000
let rfl = $ron_fl*1000
let rt = $ron_t*1000
let rre = $ron_re*1000
let rcm = $ron_boot*1000
let rsu = $ron_su*1000
let rst1 = $ron_st1*1000
let rdac = $ron_dn*1000
if $ron_dp gt $ron_dn
  let rdac = $ron_dp*1000
end
let rit1 = $ron_it1*1000
let rsx = $ron_sx*1000
let rst2 = $ron_st2*1000
let rvr8 = $ron_vr8*1000
let c6 = 6p*1.1
let c2 = 2p*1.1
let c1 = 1p*1.1
* R slot: V (bootstrapped, to VCM) + T (top to its ground) + RE, which carries both capacitors of
* its ground (counted twice); no OTA in the path
let tau = (rcm + rt + 2*rre)*c6
let res = exp(-36.6n/tau)
let tn = tau*1e9
let pmax = 0
echo "path_g2_r_tau_ns = $&tn"
echo "path_g2_r_res = $&res"
if res > pmax
  let pmax = res
end
* phase 1 input: 500 ohm source + input TG + top switch (the source drives it)
let tau = (500 + rin + rt)*c6
let res = exp(-101.7n/tau)
let tn = tau*1e9
echo "path_g2_in_tau_ns = $&tn"
echo "path_g2_in_res = $&res"
if res > pmax
  let pmax = res
end
* phase 1 feedback: storing pair's bottom to the output + top on its ground, ota_g2 phase 1
let tau = (rfb + rt)*c6 + tg2p1
let res = exp(-101.7n/tau)
let tn = tau*1e9
echo "path_g2_fb_tau_ns = $&tn"
echo "path_g2_fb_res = $&res"
if res > pmax
  let pmax = res
end
* phase 2 flip: bottom to the output + crossed top (24u NMOS as T), ota_g2 amplify phase
let tau = (rfl + rt)*c6 + tg2a
let res = exp(-184.4n/tau)
let tn = tau*1e9
echo "path_g2_fl_tau_ns = $&tn"
echo "path_g2_fl_res = $&res"
if res > pmax
  let pmax = res
end
* phase 2 storing pair's dump: bottom to VCM (bootstrapped) + top on its ground
let tau = (rcm + rt)*c6 + tg2a
let res = exp(-184.4n/tau)
let tn = tau*1e9
echo "path_g2_v_tau_ns = $&tn"
echo "path_g2_v_res = $&res"
if res > pmax
  let pmax = res
end
* int1 sampling U: TG + top to VICM, driven by ota_g2 (amplify phase)
let tau = (rsu + rst1)*c2 + tg2a
let res = exp(-182.0n/tau)
let tn = tau*1e9
echo "path_i1_s_tau_ns = $&tn"
echo "path_i1_s_res = $&res"
if res > pmax
  let pmax = res
end
* int1 phase 1: DAC device (the weaker of VREFP/VREFN) + top into the ground, ota_i1 integrating
let tau = (rdac + rit1)*c2 + ti1i
let res = exp(-183.3n/tau)
let tn = tau*1e9
echo "path_i1_d_tau_ns = $&tn"
echo "path_i1_d_res = $&res"
if res > pmax
  let pmax = res
end
* int2 sampling X1: TG + top to VICM, driven by ota_i1 (hold phase)
let tau = (rsx + rst2)*c1 + ti1h
let res = exp(-182.0n/tau)
let tn = tau*1e9
echo "path_i2_s_tau_ns = $&tn"
echo "path_i2_s_res = $&res"
if res > pmax
  let pmax = res
end
* int2 phase 1: VR8 TG + top into the ground (2u NMOS as the sampling top), ota_i2 integrating
let tau = (rvr8 + rst2)*c1 + ti2i
let res = exp(-183.3n/tau)
let tn = tau*1e9
echo "path_i2_d_tau_ns = $&tn"
echo "path_i2_d_res = $&res"
if res > pmax
  let pmax = res
end
* the worst path residue of the three stages (project row sw_path)
echo "path_max_res = $&pmax"

* ---- Ron figures (kohm) ----
echo "ron_g2_in_kohm = $ron_in"
echo "ron_g2_fb_kohm = $ron_fb"
echo "ron_g2_fl_kohm = $ron_fl"
echo "ron_g2_v_boot_kohm = $ron_boot"
echo "ron_g2_out_kohm = $ron_out"
echo "ron_g2_top_kohm = $ron_t"
echo "ron_g2_re_kohm = $ron_re"
echo "ron_i1_s_kohm = $ron_su"
echo "ron_i1_top_kohm = $ron_st1"
echo "ron_i1_dacn_kohm = $ron_dn"
echo "ron_i1_dacp_kohm = $ron_dp"
echo "ron_i1_it_kohm = $ron_it1"
echo "ron_i2_s_kohm = $ron_sx"
echo "ron_i2_vr8_kohm = $ron_vr8"
echo "ron_i2_top_kohm = $ron_st2"
echo "boot_g_minus_a_v = $g_boost"
echo "boot_t_on_ns = $t_on"
echo "boot_t_off_ns = $t_off"
echo "boot_qinj_fc = $q_inj"
* project row sw_ron_vcm: output, feedback and VCM switches of the gain stage at VCM
let v1 = $ron_fb_vcm
if $ron_out gt v1
  let v1 = $ron_out
end
if $ron_boot gt v1
  let v1 = $ron_boot
end
echo "ron_fb_vcm_kohm = $&v1"
.endc
.end
