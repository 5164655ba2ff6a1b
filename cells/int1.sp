* int1: first integrator, bottom-plate, gain Cs1/Cf1 = 2 pF / 32 pF = 1/16, fully differential.
*
* Phase 2: Cs1 samples the gain stage's output U, top to VICM (Q2E opens it first). Stage chopping
* (architecture): in cycle A (F1 = Q2 in A) BSP takes UP and BSN takes UN; in cycle B (F2 = Q2 in B)
* BSP takes UN and BSN takes UP, since gain2 delivers U crossed in B; int1 sees +2 VIN in both cycles.
* Phase 1 (Q1): the bottom moves to the DAC level on the same capacitor (DP: P side to VREFP, N side
* to VREFN; DN: swapped), the top joins the virtual ground (Q1E opens it first), so
* x1 += (U - D*vref)/16 with input and reference on one capacitor: the ADC's gain rests on gain2.
* OTA convention OUTP - OUTN = +A (INP - INN): the P-side capacitor's top joins VG1N (= INN), whose
* loop closes through XP, so XP rises with UP - VREF (a non-inverting integrator).
* RST (sequencer) empties Cf1: outputs to VCM, grounds to VICM.
*
* Switch sizes from the path rule (architecture; benches/sw_ron.sp prints each path's time constant
* and residue): sum of switch resistances times the capacitance (x1.1 for cap bcs) plus the driving
* OTA's time constant <= a tenth of the shortest slot, switches at ss, 1.08 V, -40 C.
*  - Sampling U: TG + top NMOS on 2 pF, driven by ota_g2 (its amplify-phase loop time constant,
*    14.1 ns from stab_g2 at ss_cold, 2026-12-23, schematic) in Q2E (182 ns at ss_cold): at most
*    about 1.9 kohm for both switches. U swings VCM +- 0.3 V and to the rails at overload, so a
*    bootstrapped gate would exceed the kit's 1.6 V junction and gate-drain ratings (cells/sw_boot.sp):
*    TG 52u/104u, path tau 17.9 ns (sw_ron, ss_cold, 2026-12-23, schematic). Against the clock
*    contract's 175 ns and ota_g2's loop contract (10.6 MHz, 15.0 ns) it reads 18.81 ns against 17.5
*    (sw_ron, ss_cold, 2026-12-26): a wider TG loads ota_g2's output (design review R4), so this
*    path waits on ota_g2's speed (signoff/pending: sw_path).
*  - DAC: VREFN (VCM - 0.3 V) through an NMOS, VREFP (VCM + 0.3 V) through a PMOS: each level
*    keeps 0.84 V of gate drive at 1.08 V, so one device per level (no TG). ota_i1's integrating
*    loop (11.3 MHz at ss_cold, 14.1 ns) takes most of the path's 16.6 ns, so PMOS 12u, NMOS 6u and
*    the top 8u: 0.42 + 0.33 kohm, path 15.7 ns, residue 2.6e-5 (sw_ron at ss_cold, 2026-12-26).
* Transmission gate and NMOS switch (sizes per instance).
* m parallel copies of one finger each: a single-finger sg13_lv_pmos wider than about 15u loses most
* of its conductance in the kit's model (scratch .op, ss_cold and tt: x2.3 per um at 20u, x170 at
* 40u; ng or m restores it), so wide gates are built from 4u/8u fingers.
.subckt int1_tg A B C CB VDD VSS wn=2u wp=4u m=1
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} m={m}
XMP A CB B VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} m={m}
.ends int1_tg

.subckt int1_ns A B C VSS wn=2u
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends int1_ns

.subckt int1_ps A B CB VDD wp=4u
XMP A CB B VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends int1_ps

.subckt int1 VDD VSS UP UN XP XN VREFP VREFN VCM VICM IB PD RST Q1 Q1B Q1E Q2 Q2B Q2E
+ F1 F1B F2 F2B DP DPB DN DNB

XOTA VDD VSS VG1P VG1N XP XN CMC IB PD ota_i1
XCM VDD VSS XP XN CMC VCM IB PD Q1 Q1B Q2 Q2B cmfb_i1

* Sampling capacitors, 2 pF (36.5 um square): kT/C budget 4.4 uV at the input (architecture).
XCSP TSP BSP cap_cmim w=36.5u l=36.5u
XCSN TSN BSN cap_cmim w=36.5u l=36.5u
* Integrating capacitors, 32 pF (146 um square), top plate on the virtual ground.
XCFP VG1N XP cap_cmim w=146u l=146u
XCFN VG1P XN cap_cmim w=146u l=146u

* Phase 2: sample U, straight in cycle A (F1), crossed in cycle B (F2). TG 52u/104u (13 x 4u/8u):
* 1.47 kohm worst over VCM +- 0.3 V at ss_cold (sw_ron). Top NMOS 10u at VICM: 0.25 kohm there.
XSU_PA BSP UP F1 F1B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NA BSN UN F1 F1B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_PB BSP UN F2 F2B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NB BSN UP F2 F2B VDD VSS int1_tg wn=4u wp=8u m=13
XST_P TSP VICM Q2E VSS int1_ns wn=10u
XST_N TSN VICM Q2E VSS int1_ns wn=10u
* Phase 1: DAC level on the bottom, top to the ground. VREFP through a 12u PMOS (0.42 kohm at
* 0.84 V, ss_cold), VREFN through a 6u NMOS (0.28 kohm at 0.24 V); top NMOS 8u at VICM (0.33 kohm).
XDP_P BSP VREFP DPB VDD int1_ps wp=12u
XDP_N BSN VREFN DP VSS int1_ns wn=6u
XDN_P BSP VREFN DN VSS int1_ns wn=6u
XDN_N BSN VREFP DNB VDD int1_ps wp=12u
XIT_P TSP VG1N Q1E VSS int1_ns wn=8u
XIT_N TSN VG1P Q1E VSS int1_ns wn=8u

* RST hold (static): small devices, local inverter for the PMOS halves.
XRSTI RSTB RST VDD VSS sg13g2_inv_1
XRST_GP VG1P VICM RST VSS int1_ns wn=1u
XRST_GN VG1N VICM RST VSS int1_ns wn=1u
XRST_P XP VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u
XRST_N XN VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u

* Estimated wire loads: grounds about 100 um (15 fF), outputs about 200 um to int2 (30 fF).
XWG_P VG1P VSS cap_cmim w=3.16u l=3.16u
XWG_N VG1N VSS cap_cmim w=3.16u l=3.16u
XWO_P XP VSS cap_cmim w=4.47u l=4.47u
XWO_N XN VSS cap_cmim w=4.47u l=4.47u
.ends int1
