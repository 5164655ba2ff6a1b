overload_stress: gain2's device stress at a held 1.2 FS overload, 1.32 V, 85 C and -40 C (N11)
* Design review N11, architecture "Switches at 1.08 V, -40 C": on every conducting device of gain2 the
* gate-to-channel voltage and |Vds| stay at most VDD + 0.1 V. This bench drives gain2 as gain_ab does
* (real clkgen and bias, loaded by int1 with a comparator closing int1's DAC) with the input held at
* 1.2 FS: VID = +-0.36 V (full scale VIN = vref/2 = 0.3 V differential, U = 2 VIN = +-vref = 0.6 V:
* the modulator's 1.2 Vpp; gain_ab's vfs), so U = +-0.72 V and each output swings VCM +- 0.36 V.
* It runs at ff_hot (ff, 1.32 V, 85 C) and reruns the same transient at -40 C (option temp, as
* sw_ron's stress part does): one .tran a temperature, both judged by one figure.
*
* Every MOS of gain2 is read, wherever it sits (the switches, the bootstrapped VCM switches, ota_g2,
* cmfb_g2, the RST inverter): argent/stress.py takes the devices and their terminal nodes from
* ngspice's own expanded netlist (listing, written below), so a device added to gain2 is read without
* a change here, and a device whose node is not in the table below makes the bench fail (no figure),
* never a skipped device. The .save list is therefore every net of gain2 at every level.
* "Conducts": the larger of the gate-to-source and gate-to-drain voltage, signed for the type (Vgs,
* Vgd for NMOS; Vsg, Vdg for PMOS), above 0.1 V. That is below the kit's constant-current threshold at
* ff at both temperatures (0.2 uA a square, |Vds| 50 mV, 10u/0.5u as in signoff-notes; ff, scratch
* dc run, 2026-12-24: Vtn 0.17 V and |Vtp| 0.35 V at 85 C, 0.25 and 0.41 V at -40 C), so a device
* still in weak inversion counts as conducting: the strict side. Per device, over the points where
* it conducts: the largest gate-to-channel voltage (that larger of Vgs, Vgd) and the largest |Vds|.
* Windows (cycles of T = 390.625 ns, cycle k from CLK's rise at t0 + k T): 0-5 RST high, 6-9 settle,
* 10-13 held at +1.2 FS (2 A and 2 B cycles), the input steps to -1.2 FS 20 ns into cycle 14 (R
* slot: no capacitor on VIN), 14-15 the step, 16-19 held at -1.2 FS. Both polarities: int1's D stays
* at +1 or -1 under overload, so the output that swings high meets a different DAC charge in A and B.
* Four held cycles a polarity reach the steady worst: each polarity's last A and B cycles alone give
* the whole window's margin to 0.02 mV at 85 C and 0.00 mV at -40 C (stress_margin_last_mv against
* stress_margin_mv; this bench, ff_hot, 2026-12-24, schematic; 11.7 min wall for both transients,
* one thread).
* The held windows give the row's figure; the step's two cycles are read apart (stress_step_*), since
* a full-swing step is a different event from the held overload the row names.
* Prints (per temperature, suffix _85 and _m40, then overall): stress_gc_max_v, stress_vds_max_v,
* stress_margin_mv = 1000 (VDD + 0.1 - the larger of the two; overall, the row's figure), the device,
* nodes and time that set it (text lines in post.log), stress_margin_last_mv (each polarity's last A
* and B cycles only: equal to stress_margin_mv when the windows reach the steady worst),
* stress_step_margin_mv (the step's cycles), n_mos (MOS read under xg2: 128 in this revision).
* Bench sources as gain_ab: VDD straight from the source, VCM and references through 100 ohm with
* 50 pF, the input through 500 ohm a side with 0.5 pF, CLK 0.5 ns edges through 50 ohm, EN 2 ns
* edges through 1 kohm, RST from a kit buffer.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp

.param tclk=390.625n t0=0.2u vcm={vdd/2} vfs=0.3 ovl=1.2
.param tn={t0 + 14*tclk + 20n} tstop={t0 + 20*tclk}

VDDS vdd 0 {vdd}
VCMS vcms 0 {vcm}
RCM vcms vcm 100
CCM vcm 0 50p
VRPS vrps 0 {vcm + vref/2}
RRP vrps vrefp 100
CRP vrefp 0 50p
VRNS vrns 0 {vcm - vref/2}
RRN vrns vrefn 100
CRN vrefn 0 50p
* Input: +1.2 FS, -1.2 FS from tn; 10 ns edges, 500 ohm a side.
VINPS vinps 0 pwl(0 {vcm + ovl*vfs/2} {tn} {vcm + ovl*vfs/2} {tn + 10n} {vcm - ovl*vfs/2})
RINP vinps vinp 500
VINNS vinns 0 pwl(0 {vcm - ovl*vfs/2} {tn} {vcm - ovl*vfs/2} {tn + 10n} {vcm + ovl*vfs/2})
RINN vinns vinn 500
CINP vinp 0 0.5p
CINN vinn 0 0.5p
VCLKS clks 0 pulse(0 {vdd} {t0} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
RCLK clks clk 50
VENS ens 0 pwl(0 0 0.1u 0 0.102u {vdd})
REN ens en 1k
CEN en 0 0.2p
VRSTS rsts 0 pwl(0 {vdd} {t0 + 6*tclk} {vdd} {t0 + 6*tclk + 2n} 0)
RRSTS rsts rsti 1k
XRSTB rst rsti vdd 0 sg13g2_buf_4
XPDI pd en vdd 0 sg13g2_inv_2
XENI rstb rst vdd 0 sg13g2_inv_1

XBIAS vdd 0 en ibg2 ibi1 ibi2 vicm bias
XMIB2 ibi2 ibi2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* D straight from the comparator on int1's output (the loop's D; no held segments here).
XCLK vdd 0 clk en d db re r rb s1 s1b s2 s2b f1 f1b f2 f2b v1 v1b v2 v2b t1 t2
+ q1 q1b q1e q2 q2b q2e dp dpb dn dnb clkgen
XG2 vdd 0 vinp vinn up un vcm vicm ibg2 pd rst re r rb s1 s1b s2 s2b f1 f1b f2 f2b
+ v1 v1b v2 v2b t1 t2 q1 q1b q2 q2b gain2
XI1 vdd 0 up un x1p x1n vrefp vrefn vcm vicm ibi1 pd rst q1 q1b q1e q2 q2b q2e
+ f1 f1b f2 f2b dp dpb dn dnb int1
XCMP vdd 0 x1p x1n q2 rstb d db comp

.option rshunt=1e10
* Every net of gain2 (its ports as the top names, then each level's inner nets).
.save v(vdd) v(vinp) v(vinn) v(up) v(un) v(vcm) v(vicm) v(ibg2) v(pd) v(rst) v(re) v(r) v(rb)
+ v(s1) v(s1b) v(s2) v(s2b) v(f1) v(f1b) v(f2) v(f2b) v(v1) v(v1b) v(v2) v(v2b) v(t1) v(t2)
+ v(q1) v(q1b) v(q2) v(q2b)
+ v(xg2.g2a) v(xg2.g2b) v(xg2.cmc) v(xg2.rstb) v(xg2.t1a) v(xg2.b1a) v(xg2.t1b) v(xg2.b1b)
+ v(xg2.t2a) v(xg2.b2a) v(xg2.t2b) v(xg2.b2b)
+ v(xg2.xs1a_cm.g) v(xg2.xs1a_cm.ct) v(xg2.xs1a_cm.cbot) v(xg2.xs1a_cm.p)
+ v(xg2.xs1b_cm.g) v(xg2.xs1b_cm.ct) v(xg2.xs1b_cm.cbot) v(xg2.xs1b_cm.p)
+ v(xg2.xs2a_cm.g) v(xg2.xs2a_cm.ct) v(xg2.xs2a_cm.cbot) v(xg2.xs2a_cm.p)
+ v(xg2.xs2b_cm.g) v(xg2.xs2b_cm.ct) v(xg2.xs2b_cm.cbot) v(xg2.xs2b_cm.p)
+ v(xg2.xota.pdb) v(xg2.xota.tail) v(xg2.xota.fn) v(xg2.xota.fp) v(xg2.xota.an) v(xg2.xota.ap)
+ v(xg2.xota.pn) v(xg2.xota.pp) v(xg2.xota.vn) v(xg2.xota.vnc) v(xg2.xota.vpc)
+ v(xg2.xcm.pdb) v(xg2.xcm.ap) v(xg2.xcm.an) v(xg2.xcm.bp) v(xg2.xcm.bn)
.csparam vsup={vdd}
.csparam tper={tclk}
.csparam tbeg={t0}
.csparam tend={tstop}
* The 1 ns step caps the time step, as in gain_ab (with 2 ns or 10 ns the kit's MOS models stopped
* at clock edges with "timestep too small", docs/design-notes.md).
.tran 1n {tstop}
.control
* the expanded netlist: the devices under xg2 and their terminal nodes, for argent/stress.py
listing expand > overload_stress.net
set wr_singlescale
set wr_vecnames
run
* window code per point: 1 held +1.2 FS (cycles 10-13), 2 held -1.2 FS (16-19), 3 the step (14-15);
* 11 and 12 mark each polarity's last A and B cycles (12-13, 18-19) inside its held window
let tc = (time - tbeg)/tper
let win = (tc ge 10)*(tc lt 14)*1 + (tc ge 16)*2 + (tc ge 14)*(tc lt 16)*3
let win = win + (tc ge 12)*(tc lt 14)*10 + (tc ge 18)*10
wrdata overload_stress_85.data win v(vdd) v(vinp) v(vinn) v(up) v(un) v(vcm) v(vicm) v(ibg2) v(pd)
+ v(rst) v(re) v(r) v(rb) v(s1) v(s1b) v(s2) v(s2b) v(f1) v(f1b) v(f2) v(f2b) v(v1) v(v1b) v(v2)
+ v(v2b) v(t1) v(t2) v(q1) v(q1b) v(q2) v(q2b)
+ v(xg2.g2a) v(xg2.g2b) v(xg2.cmc) v(xg2.rstb) v(xg2.t1a) v(xg2.b1a) v(xg2.t1b) v(xg2.b1b)
+ v(xg2.t2a) v(xg2.b2a) v(xg2.t2b) v(xg2.b2b)
+ v(xg2.xs1a_cm.g) v(xg2.xs1a_cm.ct) v(xg2.xs1a_cm.cbot) v(xg2.xs1a_cm.p)
+ v(xg2.xs1b_cm.g) v(xg2.xs1b_cm.ct) v(xg2.xs1b_cm.cbot) v(xg2.xs1b_cm.p)
+ v(xg2.xs2a_cm.g) v(xg2.xs2a_cm.ct) v(xg2.xs2a_cm.cbot) v(xg2.xs2a_cm.p)
+ v(xg2.xs2b_cm.g) v(xg2.xs2b_cm.ct) v(xg2.xs2b_cm.cbot) v(xg2.xs2b_cm.p)
+ v(xg2.xota.pdb) v(xg2.xota.tail) v(xg2.xota.fn) v(xg2.xota.fp) v(xg2.xota.an) v(xg2.xota.ap)
+ v(xg2.xota.pn) v(xg2.xota.pp) v(xg2.xota.vn) v(xg2.xota.vnc) v(xg2.xota.vpc)
+ v(xg2.xcm.pdb) v(xg2.xcm.ap) v(xg2.xcm.an) v(xg2.xcm.bp) v(xg2.xcm.bn)
echo "overload_stress: 85 C run done at vdd $&vsup"
* the same transient at -40 C
option temp=-40
tran 1n $&tend
let tc = (time - tbeg)/tper
let win = (tc ge 10)*(tc lt 14)*1 + (tc ge 16)*2 + (tc ge 14)*(tc lt 16)*3
let win = win + (tc ge 12)*(tc lt 14)*10 + (tc ge 18)*10
wrdata overload_stress_m40.data win v(vdd) v(vinp) v(vinn) v(up) v(un) v(vcm) v(vicm) v(ibg2) v(pd)
+ v(rst) v(re) v(r) v(rb) v(s1) v(s1b) v(s2) v(s2b) v(f1) v(f1b) v(f2) v(f2b) v(v1) v(v1b) v(v2)
+ v(v2b) v(t1) v(t2) v(q1) v(q1b) v(q2) v(q2b)
+ v(xg2.g2a) v(xg2.g2b) v(xg2.cmc) v(xg2.rstb) v(xg2.t1a) v(xg2.b1a) v(xg2.t1b) v(xg2.b1b)
+ v(xg2.t2a) v(xg2.b2a) v(xg2.t2b) v(xg2.b2b)
+ v(xg2.xs1a_cm.g) v(xg2.xs1a_cm.ct) v(xg2.xs1a_cm.cbot) v(xg2.xs1a_cm.p)
+ v(xg2.xs1b_cm.g) v(xg2.xs1b_cm.ct) v(xg2.xs1b_cm.cbot) v(xg2.xs1b_cm.p)
+ v(xg2.xs2a_cm.g) v(xg2.xs2a_cm.ct) v(xg2.xs2a_cm.cbot) v(xg2.xs2a_cm.p)
+ v(xg2.xs2b_cm.g) v(xg2.xs2b_cm.ct) v(xg2.xs2b_cm.cbot) v(xg2.xs2b_cm.p)
+ v(xg2.xota.pdb) v(xg2.xota.tail) v(xg2.xota.fn) v(xg2.xota.fp) v(xg2.xota.an) v(xg2.xota.ap)
+ v(xg2.xota.pn) v(xg2.xota.pp) v(xg2.xota.vn) v(xg2.xota.vnc) v(xg2.xota.vpc)
+ v(xg2.xcm.pdb) v(xg2.xcm.ap) v(xg2.xcm.an) v(xg2.xcm.bp) v(xg2.xcm.bn)
echo "overload_stress: -40 C run done"
.endc
.end
