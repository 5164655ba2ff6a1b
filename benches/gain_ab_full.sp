gain_ab_full: gain2 with its clock generator and bias, loaded by int1 with D from a comparator, +-0.9 FS (calibrates gain_ab)
* The stage's gain in cycle A (pair 1 samples and flips) and cycle B (pair 2, input crossed: stage
* chopping), each a chord between +0.9 FS and -0.9 FS (VID = +-0.27 V, U = +-0.54 V), read on
* settled values (design review N1): VID at G1E's fall (the sampling pair's tops open: the instant
* the input is sampled) and U at Q2E's fall in the same cycle (int1's tops open: the instant int1
* samples U), each 1 ns before the line's crossing, before the opening switch's kick. Cycle B's U is taken crossed, as int1 takes it. Each polarity's figure is the mean of
* 8 A and 8 B cycles, read after VICM and the stage have settled.
* Load: int1 as in the modulator, its DAC driven by a comparator on int1's own output (a first-order
* loop keeps X1 inside its swing), so Cs1 arrives charged to VREF+-(D) each phase 2 as in the loop.
* A second pair of segments holds D (+1 at +0.9 FS, -1 at -0.9 FS; 2 A and 2 B cycles each) and
* prints the held-D gain: the difference to the loop-D gain is the part of the error that follows D.
* D reaches clkgen through a kit mux2 (bench logic): the comparator's decision or the held level.
* Bench sources: VDD from the source (see below), VCM and references through 100 ohm with 50 pF,
* the input through 500 ohm per side with 0.5 pF of pin capacitance, CLK with 0.5 ns edges through
* 50 ohm, EN with 2 ns edges through 1 kohm, RST from a kit buffer as the sequencer drives it.
* Prints gain_a, gain_b, gain_err_pct = 100 |(gain_a + gain_b)/4 - 1| (the row), the held-D figures
* gain_held_a, gain_held_b, gain_held_err_pct, the virtual grounds' differential at RE's fall
* (gnd_diff_re_mv, the largest over the read cycles: the R slot's memory, N2), their common mode's
* step from phase 1 to phase 2 (vgcm_step_mv) and offset from VICM (vgcm_off_mv), and VICM's
* ripple over the read cycles (vicm_ripple_mv) and its level (vicm_v).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp

* Cycle k starts at CLK's rise at t0 + k T. Segments (cycle numbers):
*   0-5 RST high; 6-9 settle; 10-25 read, +0.9 FS, loop D; 26-27 settle; 28-43 read, -0.9 FS;
*   44-45 settle, 46-49 read, +0.9 FS, D held +1; 50-51 settle, 52-55 read, -0.9 FS, D held -1.
* The stage starts each cycle from its R slot, so two cycles settle a step of the input: 56 cycles
* in all (66 before, with 4 settling cycles and 4 A and 4 B held-D cycles; the run time, CI's
* 30-minute aim). With held = 0 (a corner parameter; the drawn core's configuration sets it for its
* extracted gain2, whose row is gain_err alone) the run ends after cycle 43 and the held-D figures
* are not printed.
* The input changes 20 ns into a cycle (inside the R slot: no capacitor is on VIN); the held D
* changes in the phase 2 before (Q1 low: the DAC gates don't move).
.param tclk=390.625n t0=0.2u vcm={vdd/2} vfs=0.3
.param held=1
.param tn1={t0 + 26*tclk + 20n} tp2={t0 + 44*tclk + 20n} tn2={t0 + 50*tclk + 20n}
.param th1={t0 + 43.75*tclk} th2={t0 + 49.75*tclk} tstop={t0 + (held > 0.5 ? 56 : 44)*tclk + 20n}

* Supply: the regulated rail straight from the source. Through 0.5 ohm with 200 pF (the whole
* circuit's supply impedance) all three nominal runs of this revision stopped with "timestep too
* small" at node vdd (tt 14.3 us, ss_cold 2.9 us, ff_hot 6.8 us); from the source the tt run
* completes (docs/design-notes.md; signoff/pending: ref_source_impedance).
VDDS vdd 0 {vdd}
* Common mode and references from a reference buffer: 100 ohm, 50 pF decoupling.
VCMS vcms 0 {vcm}
RCM vcms vcm 100
CCM vcm 0 50p
VRPS vrps 0 {vcm + vref/2}
RRP vrps vrefp 100
CRP vrefp 0 50p
VRNS vrns 0 {vcm - vref/2}
RRN vrns vrefn 100
CRN vrefn 0 50p
* Input: +0.9 FS, -0.9 FS from tn1, +0.9 FS from tp2, -0.9 FS from tn2; 10 ns edges, 500 ohm a side.
VINPS vinps 0 pwl(0 {vcm + 0.45*vfs} {tn1} {vcm + 0.45*vfs} {tn1 + 10n} {vcm - 0.45*vfs}
+ {tp2} {vcm - 0.45*vfs} {tp2 + 10n} {vcm + 0.45*vfs} {tn2} {vcm + 0.45*vfs} {tn2 + 10n} {vcm - 0.45*vfs})
RINP vinps vinp 500
VINNS vinns 0 pwl(0 {vcm - 0.45*vfs} {tn1} {vcm - 0.45*vfs} {tn1 + 10n} {vcm + 0.45*vfs}
+ {tp2} {vcm + 0.45*vfs} {tp2 + 10n} {vcm - 0.45*vfs} {tn2} {vcm - 0.45*vfs} {tn2 + 10n} {vcm + 0.45*vfs})
RINN vinns vinn 500
* Input pins: pad and wire, 0.5 pF each.
CINP vinp 0 0.5p
CINN vinn 0 0.5p
VCLKS clks 0 pulse(0 {vdd} {t0} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
RCLK clks clk 50
* EN from the microcontroller's control register: rises at 0.1 us, 2 ns edges through 1 kohm.
VENS ens 0 pwl(0 0 0.1u 0 0.102u {vdd})
REN ens en 1k
CEN en 0 0.2p
* RST: high until cycle 6, then released through a kit buffer, as the sequencer's flip-flop does.
VRSTS rsts 0 pwl(0 {vdd} {t0 + 6*tclk} {vdd} {t0 + 6*tclk + 2n} 0)
RRSTS rsts rsti 1k
XRSTB rst rsti vdd 0 sg13g2_buf_4
XPDI pd en vdd 0 sg13g2_inv_2
XENI rstb rst vdd 0 sg13g2_inv_1

XBIAS vdd 0 en ibg2 ibi1 ibi2 vicm bias
* IBI2 is loaded by a PMOS diode as an OTA's IB input would be.
XMIB2 ibi2 ibi2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCLK vdd 0 clk en dk dbk re r rb s1 s1b s2 s2b f1 f1b f2 f2b v1 v1b v2 v2b t1 t2
+ q1 q1b q1e q2 q2b q2e dp dpb dn dnb clkgen
XG2 vdd 0 vinp vinn up un vcm vicm ibg2 pd rst re r rb s1 s1b s2 s2b f1 f1b f2 f2b
+ v1 v1b v2 v2b t1 t2 q1 q1b q2 q2b gain2
XI1 vdd 0 up un x1p x1n vrefp vrefn vcm vicm ibi1 pd rst q1 q1b q1e q2 q2b q2e
+ f1 f1b f2 f2b dp dpb dn dnb int1
XCMP vdd 0 x1p x1n q2 rstb d db comp
* D to clkgen: the comparator's decision (HOLD low) or the held level (HOLD high), kit mux2 cells.
VHOLDS holds 0 pwl(0 0 {th1} 0 {th1 + 2n} {vdd})
RHOLD holds hold 1k
VDHS dhs 0 pwl(0 {vdd} {th2} {vdd} {th2 + 2n} 0)
RDH dhs dh 1k
XDHI dhb dh vdd 0 sg13g2_inv_1
XMUXD dk d dh hold vdd 0 sg13g2_mux2_1
XMUXDB dbk db dhb hold vdd 0 sg13g2_mux2_1

* 10 Gohm from every node to ground (about 0.1 nA at 1 V, below the junction leakage at 85 C)
* lets the operating point converge with mismatch: the switched nodes float at DC.
.option rshunt=1e10
.save v(vinp) v(vinn) v(up) v(un) v(s1) v(q2e) v(re) v(xclk.g1en) v(xg2.g2a) v(xg2.g2b) v(vicm)
.csparam vsup={vdd}
.csparam tper={tclk}
.csparam tbeg={t0}
.csparam heldd={held}
* The 1 ns step caps the time step: with a 2 ns or 10 ns cap the kit's MOS models stopped at
* clock edges with "timestep too small" (docs/design-notes.md).
.tran 1n {tstop}
.control
run
let half = vsup/2
let vid = v(vinp) - v(vinn)
let u = v(up) - v(un)
let gdiff = v(xg2.g2a) - v(xg2.g2b)
let vgcm = (v(xg2.g2a) + v(xg2.g2b))/2
* Sums per segment (1: loop D +0.9, 2: loop D -0.9, 3: held +0.9, 4: held -0.9) and cycle kind.
let su_a = 0*vector(4)
let sv_a = 0*vector(4)
let na = 0*vector(4)
let su_b = 0*vector(4)
let sv_b = 0*vector(4)
let nb = 0*vector(4)
let nfail = 0
let gmax = 0
let seg_first = 0*vector(4)
let seg_last = 0*vector(4)
let seg_first[0] = 10
let seg_last[0] = 25
let seg_first[1] = 28
let seg_last[1] = 43
let seg_first[2] = 46
let seg_last[2] = 49
let seg_first[3] = 52
let seg_last[3] = 55
let nseg = 4
if heldd < 0.5
  let nseg = 2
end
let sg = 0
while sg < nseg
  let k = seg_first[sg]
  while k <= seg_last[sg]
    let tc = tbeg + k*tper
    let tdv = tc + 0.25*tper
    let tdu = tc + 0.75*tper
    let tas = tc + 0.5*tper - 10n
* sentinels: a failed measure leaves them in place and is counted
    let rv = 1e30
    let ru = 1e30
    let rg = 1e30
    let ra = 1e30
* VID and U are read 1 ns before the crossings (g1en: G1E's active-low gate, whose rise starts
* G1E's fall; Q2E's fall, 0.3-0.5 ns edges), where nothing has moved yet: on the crossing the
* opening switches' kick is already in VID and U (up to 0.2 mV at VID, 0.1 mV at U, tt; scratch
* run beside benches/gain_ab.sp, 2026-12-25), which read the gain 0.07 % high
    let tcv = 1e30
    let tcu = 1e30
    meas tran tcv when v(xclk.g1en)=$&half rise=1 td=$&tdv
    meas tran tcu when v(q2e)=$&half fall=1 td=$&tdu
    if tcv < 1e29 & tcu < 1e29
      let tcv = tcv - 1e-9
      let tcu = tcu - 1e-9
      meas tran rv find vid at=$&tcv
      meas tran ru find u at=$&tcu
    end
    meas tran rg find gdiff when v(re)=$&half fall=1 td=$&tc
    meas tran ra find v(s1) at=$&tas
    if rv > 1e29 | ru > 1e29 | rg > 1e29 | ra > 1e29
      let nfail = nfail + 1
    else
      if abs(rg) > gmax
        let gmax = abs(rg)
      end
      if ra > half
        let su_a[sg] = su_a[sg] + ru
        let sv_a[sg] = sv_a[sg] + rv
        let na[sg] = na[sg] + 1
      else
        let su_b[sg] = su_b[sg] - ru
        let sv_b[sg] = sv_b[sg] + rv
        let nb[sg] = nb[sg] + 1
      end
    end
    let k = k + 1
  end
  let sg = sg + 1
end
let tr0 = tbeg + 10*tper
let tr1 = tbeg + 44*tper
meas tran vicm_hi max v(vicm) from=$&tr0 to=$&tr1
meas tran vicm_lo min v(vicm) from=$&tr0 to=$&tr1
meas tran vicm_avg avg v(vicm) from=$&tr0 to=$&tr1
* the grounds' common mode in the last loop-D A cycle at +0.9 FS (cycle 24 or 25)
let tq = tbeg + 24*tper
meas tran cm1 find vgcm when v(xclk.g1en)=$&half rise=1 td=$&tq
meas tran cm2 find vgcm when v(q2e)=$&half fall=1 td=$&tq
meas tran vicm_at find v(vicm) when v(q2e)=$&half fall=1 td=$&tq
let ma = na[0]*na[1]*nb[0]*nb[1]
if heldd > 0.5
  let ma = ma*na[2]*na[3]*nb[2]*nb[3]
end
if nfail > 0 | ma = 0 | na[0] < 8 | nb[0] < 8 | na[1] < 8 | nb[1] < 8
  echo "gain_ab: readings failed or too few cycles: nfail = $&nfail, A cycles $&na, B cycles $&nb"
else
  let gain_a = (su_a[0]/na[0] - su_a[1]/na[1])/(sv_a[0]/na[0] - sv_a[1]/na[1])
  let gain_b = (su_b[0]/nb[0] - su_b[1]/nb[1])/(sv_b[0]/nb[0] - sv_b[1]/nb[1])
  let gain_err_pct = 100*abs((gain_a + gain_b)/4 - 1)
  let gnd_diff_re_mv = 1000*gmax
  let vgcm_step_mv = 1000*(cm2 - cm1)
  let vgcm_off_mv = 1000*(cm2 - vicm_at)
  let vicm_ripple_mv = 1000*(vicm_hi - vicm_lo)
  echo "gain_a = $&gain_a"
  echo "gain_b = $&gain_b"
  echo "gain_err_pct = $&gain_err_pct"
  echo "gnd_diff_re_mv = $&gnd_diff_re_mv"
  echo "vgcm_step_mv = $&vgcm_step_mv"
  echo "vgcm_off_mv = $&vgcm_off_mv"
  echo "vicm_ripple_mv = $&vicm_ripple_mv"
  echo "vicm_v = $&vicm_avg"
  if heldd > 0.5
    let gain_held_a = (su_a[2]/na[2] - su_a[3]/na[3])/(sv_a[2]/na[2] - sv_a[3]/na[3])
    let gain_held_b = (su_b[2]/nb[2] - su_b[3]/nb[3])/(sv_b[2]/nb[2] - sv_b[3]/nb[3])
    let gain_held_err_pct = 100*abs((gain_held_a + gain_held_b)/4 - 1)
    echo "gain_held_a = $&gain_held_a"
    echo "gain_held_b = $&gain_held_b"
    echo "gain_held_err_pct = $&gain_held_err_pct"
  end
end
.endc
.end
