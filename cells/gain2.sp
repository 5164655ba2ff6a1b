* gain2: capacitor-mismatch-compensated gain-of-2 switched-capacitor stage (fully differential).
*
* Four capacitors C1a, C1b (pair 1) and C2a, C2b (pair 2) of 6 pF, each four separate 1.5 pF
* cap_cmim units so that every unit draws its own mismatch (16 units: a 4 x 4 common centroid).
* In cycle A pair 1 samples VIN in phase 1 (bottoms to VIN, tops on their own virtual ground) while
* pair 2, emptied in the R slot, sits in feedback and takes the sampled charge; in phase 2 pair 1 is
* flipped (tops crossed to the other ground, bottoms to the output that closes that ground's loop)
* and pair 2's bottoms go to VCM, dumping the stored charge into it: per side 1 + C1a/C1b. The
* published stage, its grounds held, gives 2 + (e^2)/2 (Lee, Choi, Maloberti, "SC amplifier and SC
* integrator with an accurate gain of 2", Section III-A, eq. 3); with the grounds' common mode free,
* as built here, that term cancels and what remains is of higher order (doc/design_review.rst, case
* 1). Cycle B swaps the pairs (Section III-B), so the pairs' remaining difference alternates at
* fs/2.
* Stage chopping at the A/B rate (architecture): in cycle B pair 2 samples the input crossed (C2a
* takes VINN, C2b VINP), so U = -2 VIN in cycle B, and int1 samples U crossed in cycle B. int1 sees
* +2 VIN in both cycles while the OTA's offset and 1/f noise, which enter U with the same sign in
* both cycles, reach int1 with alternating sign and leave the band as a tone at fs/2.
* R slot: every top and both grounds to VICM (RE, NMOS), every bottom and both outputs to VCM (R, TG).
* The bottoms' VCM switches are locally bootstrapped NMOS (cells/sw_boot.sp, boot terminal VCM: a
* fixed level, so the boosted gate stays inside the kit's 1.6 V ratings); every switch whose both
* terminals swing is a transmission gate.
* RST (sequencer) holds the grounds at VICM and the outputs at VCM.
*
* OTA convention: OUTP - OUTN = +A (INP - INN); G2A = INP closes through OUTN, G2B = INN through OUTP.
* Result: OUTP - OUTN = 2 (VINP - VINN) in phase 2.
*
* Includes $ROOT/cells/sw_boot.sp and $ROOT/cells/gain2_caps.sp (ROOT: the project's root); decks include this file only.
* Phase lines (docs/blocks.md): S1/S2 = phase 1 of cycle A/B, F1/F2 = phase 2 of cycle A/B,
* V1/V2 = bottoms to VCM, T1/T2 = tops to their own ground, RE/R/RB = reset slot, Q1/Q2 = CMFB phases.

.include $ROOT/cells/sw_boot.sp
.include $ROOT/cells/gain2_caps.sp

* Switch sizes follow the architecture's path rule: along each charge path the sum of the switch
* resistances times its capacitance, plus the OTA's own time constant where it drives the path, is at
* most a tenth of the shortest slot the path gets, with the weakest switches (ss, 1.08 V, -40 C).
* benches/sw_ron.sp prints each path's time constant and residue. The sizes were chosen against a
* 115.5 ns phase 1 and the previous ota_g2; with this revision's clkgen phase 1 is 101.7 ns at
* ss_cold and with this ota_g2 the paths read (sw_ron, ss_cold, 2026-12-23, schematic): R slot 2.3
* ns against 3.7, phase 1 input 11.1 and feedback 14.7 against 10.2 (missed), flip 16.1 and bottoms
* to VCM 13.8 against 18.4; ota_g2's own time constant is most of each (signoff/pending: sw_path).
* Transmission gate built from m fingers of wn/wp: a single-finger sg13_lv_pmos wider than about
* 15 um loses conductance in the kit's model (scratch runs), and an m-device is one model instance.
.subckt gain2_tg A B C CB VDD VSS wn=4u wp=8u m=1
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} m={m}
XMP A CB B VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} m={m}
.ends gain2_tg

* NMOS switch for nodes at VICM (0.3 V): gate drive 0.8-0.9 V above the node, no PMOS needed.
.subckt gain2_ns A B C VSS wn=4u
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends gain2_ns

* One 6 pF capacitor: four separate 1.5 pF units (31.6 um square each, 1.50 fF/um2). 6 pF keeps
* gain2's kT/C term at 5.1 uV in band (architecture, noise budget; 6.2 uV at 4 pF). gain2 itself
* takes its four capacitors from the drawn array's cell (cells/gain2_caps.sp, the same 16 units);
* this one capacitor is what benches/stab_g2.sp builds its networks from.
.subckt gain2_cap6 TOP BOT
XU1 TOP BOT cap_cmim w=31.6u l=31.6u
XU2 TOP BOT cap_cmim w=31.6u l=31.6u
XU3 TOP BOT cap_cmim w=31.6u l=31.6u
XU4 TOP BOT cap_cmim w=31.6u l=31.6u
.ends gain2_cap6

.subckt gain2 VDD VSS VINP VINN OUTP OUTN VCM VICM IB PD RST RE R RB S1 S1B S2 S2B F1 F1B F2 F2B
+ V1 V1B V2 V2B T1 T2 Q1 Q1B Q2 Q2B

* Amplifier and its common-mode feedback (VBCM is the OTA's IB net, docs/blocks.md).
XOTA VDD VSS G2A G2B OUTP OUTN CMC IB PD R ota_g2
XCM VDD VSS OUTP OUTN CMC VCM IB PD Q1 Q1B Q2 Q2B cmfb_g2

* The four capacitors as drawn: a 4 x 4 common centroid of 1.5 pF units (cells/gain2_caps.sp).
XCAPS T1A B1A T1B B1B T2A B2A T2B B2B gain2_caps

* Pair 1, side a (C1a): samples VINP in cycle A, feedback to OUTN in cycle B, flips onto G2B/OUTP.
XS1A_IN B1A VINP S1 S1B VDD VSS gain2_tg wn=5u wp=10u m=13
XS1A_FB B1A OUTN S2 S2B VDD VSS gain2_tg wn=4u wp=8u m=43
XS1A_FL B1A OUTP F1 F1B VDD VSS gain2_tg wn=4u wp=8u m=37
XS1A_CM VCM B1A V1 V1B VDD VSS sw_boot ws=18u cbw=6.5u cpw=3.8u
XT1A_OW T1A G2A T1 VSS gain2_ns wn=24u
XT1A_X T1A G2B F1 VSS gain2_ns wn=24u
* Pair 1, side b (C1b): samples VINN, feedback to OUTP, flips onto G2A/OUTN.
XS1B_IN B1B VINN S1 S1B VDD VSS gain2_tg wn=5u wp=10u m=13
XS1B_FB B1B OUTP S2 S2B VDD VSS gain2_tg wn=4u wp=8u m=43
XS1B_FL B1B OUTN F1 F1B VDD VSS gain2_tg wn=4u wp=8u m=37
XS1B_CM VCM B1B V1 V1B VDD VSS sw_boot ws=18u cbw=6.5u cpw=3.8u
XT1B_OW T1B G2B T1 VSS gain2_ns wn=24u
XT1B_X T1B G2A F1 VSS gain2_ns wn=24u
* Pair 2, side a (C2a): samples VINN in cycle B (chopped), feedback to OUTN in cycle A, flips
* onto G2B/OUTP.
XS2A_IN B2A VINN S2 S2B VDD VSS gain2_tg wn=5u wp=10u m=13
XS2A_FB B2A OUTN S1 S1B VDD VSS gain2_tg wn=4u wp=8u m=43
XS2A_FL B2A OUTP F2 F2B VDD VSS gain2_tg wn=4u wp=8u m=37
XS2A_CM VCM B2A V2 V2B VDD VSS sw_boot ws=18u cbw=6.5u cpw=3.8u
XT2A_OW T2A G2A T2 VSS gain2_ns wn=24u
XT2A_X T2A G2B F2 VSS gain2_ns wn=24u
* Pair 2, side b (C2b): samples VINP in cycle B (chopped).
XS2B_IN B2B VINP S2 S2B VDD VSS gain2_tg wn=5u wp=10u m=13
XS2B_FB B2B OUTP S1 S1B VDD VSS gain2_tg wn=4u wp=8u m=43
XS2B_FL B2B OUTN F2 F2B VDD VSS gain2_tg wn=4u wp=8u m=37
XS2B_CM VCM B2B V2 V2B VDD VSS sw_boot ws=18u cbw=6.5u cpw=3.8u
XT2B_OW T2B G2B T2 VSS gain2_ns wn=24u
XT2B_X T2B G2A F2 VSS gain2_ns wn=24u

* R slot: grounds to VICM first-released (RE), outputs to VCM (R).
XRE_A G2A VICM RE VSS gain2_ns wn=48u
XRE_B G2B VICM RE VSS gain2_ns wn=48u
XR_P OUTP VCM R RB VDD VSS gain2_tg wn=4u wp=8u m=21
XR_N OUTN VCM R RB VDD VSS gain2_tg wn=4u wp=8u m=21

* RST hold: static, so small devices; a local inverter makes RSTB for the PMOS halves.
XRSTI RSTB RST VDD VSS sg13g2_inv_1
XRST_A G2A VICM RST VSS gain2_ns wn=1u
XRST_B G2B VICM RST VSS gain2_ns wn=1u
XRST_P OUTP VCM RST RSTB VDD VSS gain2_tg wn=1u wp=2u
XRST_N OUTN VCM RST RSTB VDD VSS gain2_tg wn=1u wp=2u

* Estimated wire loads: each output about 250 um to the first integrator (about 35 fF, outside this
* cell); cmim as stand-in. The grounds' wiring is drawn (layout/gain2_core.py) and comes from the
* extraction (signoff/argent_delta_core.toml), so the grounds carry no stand-in here.
XWO_P OUTP VSS cap_cmim w=4.83u l=4.83u
XWO_N OUTN VSS cap_cmim w=4.83u l=4.83u
.ends gain2
