gain_ab: gain2 alone at the clock contract's minimum widths and bias's low IB, loaded by int1's sampling network, +-0.9 FS
* The stage's gain in cycle A (pair 1 samples and flips) and cycle B (pair 2, input crossed: stage
* chopping), each a chord between +0.9 FS and -0.9 FS (VID = +-0.27 V, U = +-0.54 V), read on
* settled values (design review N1): VID at G1E's fall (the sampling pair's tops open: the instant
* the input is sampled) and U at Q2E's fall in the same cycle (int1's tops open: the instant int1
* samples U), each 0.5 ns before the line's source starts to fall: on the edge the opening switch's
* kick is already in VID and U (0.1-0.2 mV at tt, 0.07 % of gain; scratch runs of this deck and of
* benches/gain_ab_full.sp, 2026-12-25). Cycle B's U is taken crossed, as int1 takes it. Each
* polarity's figure is the mean of 8 A and 8 B cycles. A second pair of segments holds D (+1 at
* +0.9 FS, -1 at -0.9 FS; 2 A and 2 B cycles each) and prints the held-D gain.
* Run (docs/results.md, 2026-12-26, schematic, sw_boot in Abo and Gray's order, design review R9):
* nominal at tt, ss_cold and ff_hot, and the lock's 8 samples at each (the nominal ss_cold run of
* the earlier sw_boot stopped at 10.61 us with "timestep too small" at node vcm). On the extracted
* gain2 (signoff/argent_delta_core.toml, earlier sw_boot, 2026-12-25): tt and ff_hot met, ss_cold
* 38 %: the 28 ns R slot does not empty the extracted stage there.
*
* gain2 alone (design review R3, architecture "Clock contract"): no clkgen, bias, ota_i1 or comp.
*  - Clocks: every line gain2 and int1's sampling network take, from a bench source through rdrv
*    (100 ohm, about an inv_16's output) into the devices' own gates, with straight 10-90 % edges of
*    tedge, at the contract's minimum widths (at 50 % of VDD, as clk_order measures them): R slot wr,
*    phase 1 (G1, so S1/S2) wg1, phase 2 (F1/F2) wf; every gap between lines that must not overlap
*    tgap (from the falling line's 10 % to the rising line's 10 %: 50 % to 50 % is tgap + tedge). The
*    early lines (RE, G1E, Q1E, Q2E) fall tlead before their late ones: 3 ns, longer than clkgen's
*    leads (0.7-1.8 ns over the corners, clk_order, 2026-12-25; 1.5-3 ns in the previous clkgen), so
*    it takes the most from each slot. Complements are the
*    exact inverse of their lines. The logic is clkgen's header: V1 = R or F2, V2 = R or F1,
*    T1 = V1 or G1E, T2 = V2 or G1E, S1 = G1 in A, S2 = G1 in B, F1 = Q2 in A, F2 = Q2 in B,
*    DP = Q1 and D, DN = Q1 and not D; V and T drop in the gaps between their terms.
*  - The period's slack (T minus the three slots and three gaps: 39.1 ns at the minimums) sits at
*    the end of phase 2, after int1 has taken U: Q2E falls where a phase 2 of wf would have it
*    (wf - tlead after F's rise), and F and Q2 stay high for the slack before they fall. There the
*    stage stays in closed-loop feedback and Cs1's top already floats, so nothing that is read
*    moves: no slot is longer than its minimum and no gap longer than tgap (a longer gap would leave
*    ota_g2 without feedback longer, design review R2).
*  - IB (ota_g2's and cmfb_g2's, a sink out of the OTA's IB diode) from a current source at the low
*    end of the band that bias gives at the corner: the project rows ib_g2_tt, ib_g2_ss_cold,
*    ib_g2_ff_hot (bias_start) hold that band, and the low end here is their min.
*  - VICM from a source through the bias contract's limits: 2 kohm with 20 pF (the buffer's DC
*    output resistance at most 2 kohm, its capacitor at least 20 pF), at the high end of the band
*    that bias gives at the corner (rows vicm_level_tt, vicm_level_ss_cold, vicm_level_ff_hot on
*    bias_start).
*  - The corner is told by {vdd} (1.08 V ss_cold, 1.2 V tt, 1.32 V ff_hot): a crossing at another
*    supply takes the corner of its supply.
*  - Load: int1's sampling network as int1 has it (cells/int1.sp: Cs1 2 pF a side, the straight and
*    crossed sampling TGs on F1/F2, the top switch to VICM on Q2E, the DAC bottom switches to VREFP
*    and VREFN on DP/DN, the top switch to int1's virtual ground on Q1E), built here from kit
*    devices; int1's virtual grounds VG1P/VG1N are a source at VICM's level through 250 ohm with
*    32 pF (Cf1, its output held: a jump of Cs1/(Cs1 + Cf1) of the step, back with about 8 ns, of
*    the order of ota_i1's loop). D is a fixed pattern: at +0.9 FS D = +1 except one cycle in each
*    read window (cycle 13, a B cycle), at -0.9 FS D = -1 except cycle 30 (an A cycle); a
*    first-order loop at 0.9 FS takes the other level about one cycle in twenty.
* Bench sources: VDD from the source, VCM and references through 100 ohm with 50 pF, the input
* through 500 ohm per side with 0.5 pF of pin capacitance, RST through 1 kohm with 2 ns edges.
*
* Prints gain_a, gain_b, gain_err_pct = 100 |(gain_a + gain_b)/4 - 1| (the row), gain_held_a,
* gain_held_b, gain_held_err_pct; offset_a_mv, offset_b_mv, U's offset in cycle A and B as int1
* takes it (the chords' intercept: the two polarities' mean U less the gain times their mean VID;
* stage chopping makes them opposite); the settling residues, the largest over the loop-D read cycles:
*   settle_ph1_u  |U(tv) - U(tv - 5 ns)| / |U(tv) - U(R's fall)|
*   settle_ph1_g  2 |gd(tv) - gd(tv - 5 ns)| / the same step of U
*   settle_ph2_u  |U(tu) - U(tu - 5 ns)| / |U(tu) - U(G1's fall)|
*   settle_ph2_g  2 |gd(tu) - gd(tu - 5 ns)| / the same step of U
* (tv, tu: the reading instants of VID and U, just before G1E's and Q2E's fall)
* (gd: the grounds' differential G2A - G2B, which reaches U twice, design review R1): the change
* over the last 5 ns of each phase relative to that phase's step of U, not the residue itself (an
* exponential with time constant tau leaves the change times 1/(exp(5 ns/tau) - 1): 2.3 times at
* 14 ns, 0.5 times at 4.5 ns); the grounds' differential at RE's fall (gnd_diff_re_mv, the
* largest over the read cycles: the R slot's memory, N2); the grounds' common-mode step from
* phase 1 to phase 2 (vgcm_step_mv) and offset from VICM (vgcm_off_mv) in cycle 20; VICM's ripple
* over the read cycles (vicm_ripple_mv, the contract's 2 kohm and 20 pF under the stage's charge);
* slack_ns, the period's slack.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gain2.sp

* Cycle k starts at t0 + k T with Q2E's fall (int1 has taken the previous phase 2's U); then the
* slack, F's and Q2's fall, the R slot, phase 1, phase 2. Cycles with k even are A, odd B.
* Segments (cycle numbers):
*   0-1 RST high; 2-5 settle; 6-21 read, +0.9 FS; 22-23 settle; 24-39 read, -0.9 FS;
*   40-41 settle, 42-45 read, +0.9 FS, D held +1; 46-47 settle, 48-51 read, -0.9 FS, D held -1.
* The stage starts each cycle from its R slot, so two cycles settle a step of the input. With
* held = 0 (the drawn core's configuration) the run ends after cycle 39 and the held-D figures are
* not printed.
* The input changes at the R slot's start (no capacitor is on VIN), D while Q1 is low.
.param tclk=390.625n t0=20n vcm={vdd/2} vfs=0.3
.param held=1
* The clock contract's minimums (architecture; design review R2, R3). The same deck runs with the
* widths clkgen gives (scripts/gain_cal.sh sets wr, wg1, wf from clk_order).
.param wr=28n wg1=135n wf=175n tgap=3n tedge=1.5n tlead=3n rdrv=100
* The bias contract's VICM buffer: at most 2 kohm at DC, at least 20 pF.
.param ricm=2k cicm=20p
.param trmp={tedge/0.8}
.param sep={tgap + tedge}
.param ts={tclk - 3*sep - wr - wg1 - wf}
.param ar={ts + tlead + sep}
.param ag={ar + wr + sep}
.param af={ag + wg1 + sep}
* Corner values from bias, held by the project rows on bias_start (ib_g2_*, vicm_*; their bands are
* the range of the nominal run and 8 fixed-seed mismatch samples, rounded outward: `signoff sim
* signoff/argent_delta.toml bias_start --corner tt,ss_cold,ff_hot --samples 8`, IBG2's 2026-12-27,
* VICM's 2026-12-25, schematic): IBG2 at its band's low
* end (the OTA's slowest), VICM at its band's high end (the least overdrive on the NMOS switches at
* VICM and the least headroom under ota_g2's PMOS pair's tail).
.param ibg2={vdd < 1.14 ? 6.0u : (vdd > 1.26 ? 15.5u : 10.2u)}
.param vicml={vdd < 1.14 ? 0.37 : (vdd > 1.26 ? 0.43 : 0.40)}
.param tn1={t0 + 22*tclk + ar} tp2={t0 + 40*tclk + ar} tn2={t0 + 46*tclk + ar}
.param trst={t0 + 2*tclk + ar}
.param tstop={t0 + (held > 0.5 ? 52 : 40)*tclk + 5n}

VDDS vdd 0 {vdd}
VPD pd 0 0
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
* VICM: bias's level through the contract's limits (<= 2 kohm at DC, >= 20 pF).
VICMS vicms 0 {vicml}
RICM vicms vicm {ricm}
CICM vicm 0 {cicm}
* IB: a sink at bias's band low end.
IIB ib 0 {ibg2}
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
* RST: high through cycles 0-1, released at cycle 2's R slot (which ties the same nodes).
VRSTS rsts 0 pwl(0 {vdd} {trst} {vdd} {trst + 2n} 0)
RRST rsts rst 1k

* ---- Clock lines. PULSE(v1 v2 td tr tf pw per): a line whose 50 % points are at a and b after a
* cycle's start has td = t0 + a - trmp/2 and pw = b - a - trmp. Every line through rdrv. ----
* RE: the R slot's early line, a = ar, b = ar + wr - tlead
VRE res 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {wr - tlead - trmp} {tclk})
RRE res re {rdrv}
* R and RB: a = ar, b = ar + wr
VR rs 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
RR rs r {rdrv}
VRB rbs 0 pulse({vdd} 0 {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
RRB rbs rb {rdrv}
* Q1, Q1B (R slot and phase 1: cmfb_g2, the DAC gating), Q1E (int1's top to its ground)
VQ1 q1s 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {ag + wg1 - ar - trmp} {tclk})
RQ1 q1s q1 {rdrv}
VQ1B q1bs 0 pulse({vdd} 0 {t0 + ar - trmp/2} {trmp} {trmp} {ag + wg1 - ar - trmp} {tclk})
RQ1B q1bs q1b {rdrv}
VQ1E q1es 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {ag + wg1 - tlead - ar - trmp} {tclk})
RQ1E q1es q1e {rdrv}
* S1 (G1 in A, cycles k even), S2 (G1 in B): a = ag, b = ag + wg1
VS1 s1s 0 pulse(0 {vdd} {t0 + ag - trmp/2} {trmp} {trmp} {wg1 - trmp} {2*tclk})
RS1 s1s s1 {rdrv}
VS1B s1bs 0 pulse({vdd} 0 {t0 + ag - trmp/2} {trmp} {trmp} {wg1 - trmp} {2*tclk})
RS1B s1bs s1b {rdrv}
VS2 s2s 0 pulse(0 {vdd} {t0 + tclk + ag - trmp/2} {trmp} {trmp} {wg1 - trmp} {2*tclk})
RS2 s2s s2 {rdrv}
VS2B s2bs 0 pulse({vdd} 0 {t0 + tclk + ag - trmp/2} {trmp} {trmp} {wg1 - trmp} {2*tclk})
RS2B s2bs s2b {rdrv}
* Q2, Q2B: a = af, b = af + wf + ts (tlead + ts after the next cycle's start: the slack);
* Q2E: a = af, b = af + wf - tlead (the next cycle's start)
VQ2 q2s 0 pulse(0 {vdd} {t0 + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {tclk})
RQ2 q2s q2 {rdrv}
VQ2B q2bs 0 pulse({vdd} 0 {t0 + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {tclk})
RQ2B q2bs q2b {rdrv}
VQ2E q2es 0 pulse(0 {vdd} {t0 + af - trmp/2} {trmp} {trmp} {wf - tlead - trmp} {tclk})
RQ2E q2es q2e {rdrv}
* F1 (Q2 in A), F2 (Q2 in B)
VF1 f1s 0 pulse(0 {vdd} {t0 + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RF1 f1s f1 {rdrv}
VF1B f1bs 0 pulse({vdd} 0 {t0 + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RF1B f1bs f1b {rdrv}
VF2 f2s 0 pulse(0 {vdd} {t0 + tclk + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RF2 f2s f2 {rdrv}
VF2B f2bs 0 pulse({vdd} 0 {t0 + tclk + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RF2B f2bs f2b {rdrv}
* V1 = R or F2, V2 = R or F1: the terms never overlap (a gap apart), so each line is the sum of
* its terms' sources in series; V1B, V2B the inverse (VDD less the same terms).
VV1R v1r 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
VV1F v1s v1r pulse(0 {vdd} {t0 + tclk + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RV1 v1s v1 {rdrv}
VV1BR v1br 0 pulse({vdd} 0 {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
VV1BF v1bs v1br pulse(0 {-vdd} {t0 + tclk + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RV1B v1bs v1b {rdrv}
VV2R v2r 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
VV2F v2s v2r pulse(0 {vdd} {t0 + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RV2 v2s v2 {rdrv}
VV2BR v2br 0 pulse({vdd} 0 {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
VV2BF v2bs v2br pulse(0 {-vdd} {t0 + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RV2B v2bs v2b {rdrv}
* T1 = V1 or G1E = R or F2 or G1E, T2 = R or F1 or G1E (G1E: a = ag, b = ag + wg1 - tlead, every
* cycle); T drops for the gap between R and G1 as clkgen's does.
VT1R t1r 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
VT1G t1g t1r pulse(0 {vdd} {t0 + ag - trmp/2} {trmp} {trmp} {wg1 - tlead - trmp} {tclk})
VT1F t1s t1g pulse(0 {vdd} {t0 + tclk + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RT1 t1s t1 {rdrv}
VT2R t2r 0 pulse(0 {vdd} {t0 + ar - trmp/2} {trmp} {trmp} {wr - trmp} {tclk})
VT2G t2g t2r pulse(0 {vdd} {t0 + ag - trmp/2} {trmp} {trmp} {wg1 - tlead - trmp} {tclk})
VT2F t2s t2g pulse(0 {vdd} {t0 + af - trmp/2} {trmp} {trmp} {wf + ts - trmp} {2*tclk})
RT2 t2s t2 {rdrv}
* D: 1 = D high (DP closes), 0 = D low (DN closes); it changes 1 ns after a cycle's start (Q1 low).
.param d13={t0 + 13*tclk + 1n} d14={t0 + 14*tclk + 1n} d22={t0 + 22*tclk + 1n}
.param d30={t0 + 30*tclk + 1n} d31={t0 + 31*tclk + 1n} d40={t0 + 40*tclk + 1n} d46={t0 + 46*tclk + 1n}
VDPAT dpat 0 pwl(0 1 {d13} 1 {d13 + 1n} 0 {d14} 0 {d14 + 1n} 1 {d22} 1 {d22 + 1n} 0
+ {d30} 0 {d30 + 1n} 1 {d31} 1 {d31 + 1n} 0 {d40} 0 {d40 + 1n} 1 {d46} 1 {d46 + 1n} 0)
* DP = Q1 and D, DN = Q1 and not D (Q1's own source waveform, so they keep its edges)
BDP dps 0 v = v(q1s)*v(dpat)
RDP dps dp {rdrv}
BDPB dpbs 0 v = {vdd} - v(q1s)*v(dpat)
RDPB dpbs dpb {rdrv}
BDN dns 0 v = v(q1s)*(1 - v(dpat))
RDN dns dn {rdrv}
BDNB dnbs 0 v = {vdd} - v(q1s)*(1 - v(dpat))
RDNB dnbs dnb {rdrv}

XG2 vdd 0 vinp vinn up un vcm vicm ib pd rst re r rb s1 s1b s2 s2b f1 f1b f2 f2b
+ v1 v1b v2 v2b t1 t2 q1 q1b q2 q2b gain2

* ---- int1's sampling network, as cells/int1.sp has it (sizes and their reasons there) ----
* Cs1, 2 pF a side (36.5 um square): int1's kT/C budget.
XCSP tsp bsp cap_cmim w=36.5u l=36.5u
XCSN tsn bsn cap_cmim w=36.5u l=36.5u
* Phase 2: Cs1's bottoms sample U, straight in A (F1), crossed in B (F2): TGs of 13 fingers of
* 4u/8u (52u/104u: the path rule against ota_g2's loop, 1.47 kohm worst at ss_cold, sw_ron).
XSU_PA_N bsp f1 up 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=13
XSU_PA_P bsp f1b up vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=13
XSU_NA_N bsn f1 un 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=13
XSU_NA_P bsn f1b un vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=13
XSU_PB_N bsp f2 un 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=13
XSU_PB_P bsp f2b un vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=13
XSU_NB_N bsn f2 up 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=13
XSU_NB_P bsn f2b up vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=13
* Phase 2: tops to VICM on Q2E (10u NMOS at VICM, 0.25 kohm)
XST_P tsp q2e vicm 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XST_N tsn q2e vicm 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Phase 1: the DAC level on the bottoms, VREFP through a 12u PMOS, VREFN through a 6u NMOS (one
* device a level keeps 0.84 V of gate drive at 1.08 V)
XDP_P bsp dpb vrefp vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XDP_N bsn dp vrefn 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDN_P bsp dn vrefn 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDN_N bsn dnb vrefp vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* Phase 1: tops to int1's virtual grounds on Q1E (8u NMOS at VICM); the P side's top joins VG1N
XIT_P tsp q1e vg1n 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XIT_N tsn q1e vg1p 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* int1's virtual grounds: VICM's level through 250 ohm with 32 pF (Cf1) each
VVG1 vg1s 0 {vicml}
RVG1P vg1s vg1p 250
CVG1P vg1p 0 32p
RVG1N vg1s vg1n 250
CVG1N vg1n 0 32p

* 10 Gohm from every node to ground (about 0.1 nA at 1 V, below the junction leakage at 85 C)
* lets the operating point converge with mismatch: the switched nodes float at DC.
.option rshunt=1e10
.save v(vinp) v(vinn) v(up) v(un) v(xg2.g2a) v(xg2.g2b) v(vicm)
.csparam tper={tclk}
.csparam tbeg={t0}
.csparam heldd={held}
.csparam p_ar={ar}
.csparam p_ag={ag}
.csparam p_af={af}
.csparam p_wr={wr}
.csparam p_wg1={wg1}
.csparam p_lead={tlead}
.csparam p_ts={ts}
.csparam p_trmp={trmp}
* The 1 ns step caps the time step, as in the full-context deck (benches/gain_ab_full.sp).
.tran 1n {tstop}
.control
run
let vid = v(vinp) - v(vinn)
let u = v(up) - v(un)
let gdiff = v(xg2.g2a) - v(xg2.g2b)
let vgcm = (v(xg2.g2a) + v(xg2.g2b))/2
let tw = 5e-9
* Sums per segment (1: loop D +0.9, 2: loop D -0.9, 3: held +0.9, 4: held -0.9) and cycle kind.
let su_a = 0*vector(4)
let sv_a = 0*vector(4)
let na = 0*vector(4)
let su_b = 0*vector(4)
let sv_b = 0*vector(4)
let nb = 0*vector(4)
let nfail = 0
let gmax = 0
let r1u = 0
let r1g = 0
let r2u = 0
let r2g = 0
let seg_first = 0*vector(4)
let seg_last = 0*vector(4)
let seg_first[0] = 6
let seg_last[0] = 21
let seg_first[1] = 24
let seg_last[1] = 39
let seg_first[2] = 42
let seg_last[2] = 45
let seg_first[3] = 48
let seg_last[3] = 51
let nseg = 4
if heldd < 0.5
  let nseg = 2
end
let sg = 0
while sg < nseg
  let k = seg_first[sg]
  while k <= seg_last[sg]
    let tc = tbeg + k*tper
* instants: R's fall (U at VCM: phase 1's start), G1E's fall (VID read), G1's fall (phase 1's end,
* phase 2's start), Q2E's fall (U read), RE's fall
    let tg1 = tc + p_ar + p_wr
    let tv = tc + p_ag + p_wg1 - p_lead - p_trmp/2 - 0.5e-9
    let tf = tc + p_ag + p_wg1
    let tu = tc + tper - p_trmp/2 - 0.5e-9
    let tre = tc + p_ar + p_wr - p_lead
    let tv5 = tv - tw
    let tu5 = tu - tw
* sentinels: a failed measure leaves them in place and is counted
    let rv = 1e30
    let ru = 1e30
    let rg = 1e30
    let u1 = 1e30
    let u1w = 1e30
    let u1s = 1e30
    let g1 = 1e30
    let g1w = 1e30
    let u2w = 1e30
    let u2s = 1e30
    let g2 = 1e30
    let g2w = 1e30
    meas tran rv find vid at=$&tv
    meas tran ru find u at=$&tu
    meas tran rg find gdiff at=$&tre
    meas tran u1 find u at=$&tv
    meas tran u1w find u at=$&tv5
    meas tran u1s find u at=$&tg1
    meas tran g1 find gdiff at=$&tv
    meas tran g1w find gdiff at=$&tv5
    meas tran u2w find u at=$&tu5
    meas tran u2s find u at=$&tf
    meas tran g2 find gdiff at=$&tu
    meas tran g2w find gdiff at=$&tu5
    let worst = max(max(max(abs(rv), abs(ru)), max(abs(rg), abs(u1))), max(max(abs(u1w), abs(u1s)), max(abs(g1), abs(g1w))))
    let worst = max(worst, max(max(abs(u2w), abs(u2s)), max(abs(g2), abs(g2w))))
    if worst > 1e29
      let nfail = nfail + 1
    else
      if abs(rg) > gmax
        let gmax = abs(rg)
      end
      if sg < 2
        let st1 = abs(u1 - u1s)
        let st2 = abs(ru - u2s)
        let x = abs(u1 - u1w)/st1
        if x > r1u
          let r1u = x
        end
        let x = 2*abs(g1 - g1w)/st1
        if x > r1g
          let r1g = x
        end
        let x = abs(ru - u2w)/st2
        if x > r2u
          let r2u = x
        end
        let x = 2*abs(g2 - g2w)/st2
        if x > r2g
          let r2g = x
        end
      end
      if k - 2*floor(k/2) < 0.5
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
let tr0 = tbeg + 6*tper
let tr1 = tbeg + 40*tper
meas tran vicm_hi max v(vicm) from=$&tr0 to=$&tr1
meas tran vicm_lo min v(vicm) from=$&tr0 to=$&tr1
* the grounds' common mode in cycle 20 (A, +0.9 FS): end of phase 1 and end of phase 2
let tq1 = tbeg + 20*tper + p_ag + p_wg1 - p_lead - p_trmp/2 - 0.5e-9
let tq2 = tbeg + 21*tper - p_trmp/2 - 0.5e-9
meas tran cm1 find vgcm at=$&tq1
meas tran cm2 find vgcm at=$&tq2
meas tran vicm_at find v(vicm) at=$&tq2
let ma = na[0]*na[1]*nb[0]*nb[1]
if heldd > 0.5
  let ma = ma*na[2]*na[3]*nb[2]*nb[3]
end
if p_ts < 0
  echo "gain_ab: the widths and gaps exceed the period (slack $&p_ts s)"
else
if nfail > 0 | ma = 0 | na[0] < 8 | nb[0] < 8 | na[1] < 8 | nb[1] < 8
  echo "gain_ab: readings failed or too few cycles: nfail = $&nfail, A cycles $&na, B cycles $&nb"
else
  let gain_a = (su_a[0]/na[0] - su_a[1]/na[1])/(sv_a[0]/na[0] - sv_a[1]/na[1])
  let gain_b = (su_b[0]/nb[0] - su_b[1]/nb[1])/(sv_b[0]/nb[0] - sv_b[1]/nb[1])
  let gain_err_pct = 100*abs((gain_a + gain_b)/4 - 1)
  let offset_a_mv = 1000*((su_a[0]/na[0] + su_a[1]/na[1]) - gain_a*(sv_a[0]/na[0] + sv_a[1]/na[1]))/2
  let offset_b_mv = 1000*((su_b[0]/nb[0] + su_b[1]/nb[1]) - gain_b*(sv_b[0]/nb[0] + sv_b[1]/nb[1]))/2
  let gnd_diff_re_mv = 1000*gmax
  let vgcm_step_mv = 1000*(cm2 - cm1)
  let vgcm_off_mv = 1000*(cm2 - vicm_at)
  let vicm_ripple_mv = 1000*(vicm_hi - vicm_lo)
  let slack_ns = 1e9*p_ts
  echo "gain_a = $&gain_a"
  echo "gain_b = $&gain_b"
  echo "gain_err_pct = $&gain_err_pct"
  echo "offset_a_mv = $&offset_a_mv"
  echo "offset_b_mv = $&offset_b_mv"
  echo "settle_ph1_u = $&r1u"
  echo "settle_ph1_g = $&r1g"
  echo "settle_ph2_u = $&r2u"
  echo "settle_ph2_g = $&r2g"
  echo "gnd_diff_re_mv = $&gnd_diff_re_mv"
  echo "vgcm_step_mv = $&vgcm_step_mv"
  echo "vgcm_off_mv = $&vgcm_off_mv"
  echo "vicm_ripple_mv = $&vicm_ripple_mv"
  echo "slack_ns = $&slack_ns"
  if heldd > 0.5
    let gain_held_a = (su_a[2]/na[2] - su_a[3]/na[3])/(sv_a[2]/na[2] - sv_a[3]/na[3])
    let gain_held_b = (su_b[2]/nb[2] - su_b[3]/nb[3])/(sv_b[2]/nb[2] - sv_b[3]/nb[3])
    let gain_held_err_pct = 100*abs((gain_held_a + gain_held_b)/4 - 1)
    echo "gain_held_a = $&gain_held_a"
    echo "gain_held_b = $&gain_held_b"
    echo "gain_held_err_pct = $&gain_held_err_pct"
  end
end
end
.endc
.end
