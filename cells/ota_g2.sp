* ota_g2: fully differential two-stage Miller OTA for the gain-of-2 stage (design review N9)
* Stage 1: PMOS input pair at VICM (0.21-0.38 V) folded into NMOS cascodes, PMOS cascoded loads.
* Stage 2: NMOS common-source drivers with PMOS current-source loads; Miller Cc with a series rppd
* (left-half-plane zero). Output common mode VDD/2 through CMC by cmfb_g2.
* Two stages, not a gain-boosted folded cascode: the swing row asks 0.24 V from each rail at the
* outputs (+-0.3 V a side at 1.08 V, -40 C), room for one device a side: gain 78.6 dB at +-0.27 V a
* side against 79.8 dB at the common mode (swing at ss_cold, schematic; docs/results.md).
* CMC drives three of the ten units of the VN branch (the sinks' gate), not the output loads, so
* stage 2 stays class A with known currents: CMC up -> VN down -> sinks pull less -> stage-1 outputs
* up -> outputs down; the common-mode loop crosses at 3.8-5.5 MHz, under VN's pole, pm 69.4-73.0 deg
* (stab_g2 at the three corners, schematic).
* All currents are copies of the IB diode in 8u/2u units (half of IB each), set by m only (the kit's
* PSP model gave one 16u/2u NMOS 36 % more current than two 8u/2u at the same bias, scratch .op, tt).
* At 10 uA of IB: tail 100 uA, NMOS sinks 100 uA a side, stage-1 branches 50 uA a side, VN/VNC branch
* 50 uA, VPC branch 5 uA, output loads 110 uA a side. bias gives about 11 uA (10.2-11.9 uA at tt):
* 494.0 / 287.2 / 755.2 uA at tt / ss_cold / ff_hot at the band's low end (stab_g2 iota_ua,
* schematic), over the architecture's 350 uA for this OTA for the noise (below).
* Noise: Cc, not the load, sets a Miller pair's noise bandwidth, so the sampled thermal noise goes as
* kT/Cc at a given GBW: Cc 4.5 pF with the input pair's gm to match. noise_in is met at tt and
* ss_cold and missed at ff_hot at 85 C (signoff/pending has the figures).
* CMC = V(IB) gives the nominal currents (XMBC is three IB units beside seven fixed ones).
* PD high: IB, CMC and VPC clamped to VDD, VNC and stage 1's outputs AN/AP to VSS (VN then falls
* through its diode); nothing conducts.
.subckt ota_g2 VDD VSS INP INN OUTP OUTN CMC IB PD RS
* RS high (gain2's R slot): stage 1's outputs shorted, which empties the Miller capacitors'
* differential charge, so the output TGs to VCM can reset the outputs within the slot (without it the
* Miller loop holds them and phase 1 starts with a step it does not settle at ss_cold;
* docs/design-notes.md). 4u: AN/AP sit at 0.3 V, so an NMOS on R's full swing conducts, and its charge
* goes to both sides alike.
XMRS AN RS AP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* power-down inverter for the PMOS clamps
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IB diode: 2 units; L = 2u so the copies at other Vds stay close in ratio
XMIB IB IB VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* tail: 20 units, 100 uA = twice a stage-1 branch (50 uA), so a fully steered pair never cuts a
* cascode off
XMT TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* input pair 240u/0.5u a side (30 units), deep in weak inversion: gm 1.126 mS at 48.6 uA (gm/Id
* 23.2; an .op of stab_g2's amplify copy at tt, schematic) sets GBW = gm1/Cc with the
* 4.5 pF Cc; body on the common source
XM1 FN INP TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=30 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 FP INN TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=30 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* NMOS sinks: 20 units of 9u/1.5u (twice the VN diode): 50 uA input + 50 uA branch, the tail's scale:
* gm 1.88 mS, 1.67 times the pair's, so their share of the noise stays small. L = 1.5u keeps the gate
* load on VN (and its pole in the common-mode loop) down; W/L 6 keeps VGS low so the cascodes fit
XMN1 FN VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=20 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMN2 FP VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=20 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* NMOS cascodes: 10 x 8u/1u at the branch's 50 uA. Stage 1's output AN/AP sits at the drivers' VGS
* (0.33 V at ff_hot, scratch .op, 10 uA IB), so the fold node must stay near the sinks' VGS:
* VNC = VGS(sink) + VGS(cascode)
XMC1 AN VNC FN VSS sg13_lv_nmos w=8u l=1u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2 AP VNC FP VSS sg13_lv_nmos w=8u l=1u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS cascodes (5 x 8u/1u) and stage-1 loads (10 units, 50 uA a side): plenty of headroom above AN/AP
XMPC1 AN VPC PN VDD sg13_lv_pmos w=8u l=1u m=5 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPC2 AP VPC PP VDD sg13_lv_pmos w=8u l=1u m=5 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPT1 PN IB VDD VDD sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPT2 PP IB VDD VDD sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* VN/VNC branch, 10 units (50 uA): 7 from IB, 3 from CMC, into two stacked diodes made of the same
* units as the cascodes (XMNCD, 10 x 8u/1u at 50 uA, the cascodes' density) and the sinks (XMND):
* VN = VGS(sink), VNC = VN + VGS(cascode), so the sinks sit at Vds = VGS like their diode (exact
* ratio) at every corner. CMC's share, 3 of 10: the common-mode loop at 41.0 dB and 4.63 MHz, pm
* 71.6 deg (stab_g2 t0_cmfb_db, fc_cmfb_mhz at tt, schematic), and the swing bench keeps
* its operating point (docs/design-notes.md has the other shares)
XMBF VNC IB VDD VDD sg13_lv_pmos w=8u l=2u m=7 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBC VNC CMC VDD VDD sg13_lv_pmos w=8u l=2u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNCD VNC VNC VN VSS sg13_lv_nmos w=8u l=1u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMND VN VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=10 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* VPC: one sink unit (5 uA) out of a narrow long PMOS diode: stage-1 loads at Vsd 0.31-0.49 V
XMB3 VPC VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPCD VPC VPC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drivers: 2 x 6u/0.5u (W/L 24): moderate inversion, so their VGS (stage 1's output level) leaves the
* NMOS cascode room at ff_hot; L = 0.5u for the short device's higher threshold: VGS 0.332 V at ff_hot
* (scratch .op, 10 uA IB)
XMD1 OUTP AN VSS VSS sg13_lv_nmos w=6u l=0.5u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMD2 OUTN AP VSS VSS sg13_lv_nmos w=6u l=0.5u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* output loads: 22 units, 110 uA a side: sets the slew rate into the 7 pF the output sees in phase 2
XML1 OUTP IB VDD VDD sg13_lv_pmos w=8u l=2u m=22 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XML2 OUTN IB VDD VDD sg13_lv_pmos w=8u l=2u m=22 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Miller capacitors 4.5 pF (54.8 um square) with rppd 1u x 8u (about 2.1 kohm) in series: Cc, not the
* 5 pF load, sets the noise bandwidth (see Noise above); with the pair's gm, ugf_mhz 27.7, loop
* crossover 14.5 MHz, pm 76.1 deg (stab_g2 at tt, schematic). Rz puts the zero above the
* crossover, where the closed-loop step settles fastest (docs/design-notes.md has the sweep)
XCC1 OUTP ZP cap_cmim w=54.8u l=54.8u
XCC2 OUTN ZN cap_cmim w=54.8u l=54.8u
XRZ1 ZP AN VSS rppd w=1u l=8u
XRZ2 ZN AP VSS rppd w=1u l=8u
* power-down clamps
XMKIB IB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKCM CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKPC VPC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN VNC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 1's outputs (the drivers' gates): with the tail and both cascodes off they would float at
* their working level and keep the drivers on, drawing current from VCM through the outputs that RST
* ties there; clamped low in power-down
XMKAN AN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKAP AP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* No wire-load stand-ins: the cell is drawn (layout/gain2_core.py; DRC clean and LVS matched, signoff
* run signoff/argent_delta_core.toml --only drc,lvs,pex), and its wiring comes from the
* extraction: AN/AP 45.2/44.7 fF, FN/FP 63.1/64.0 fF (docs/results.md). The schematic runs of the
* main configuration therefore carry none of it.
.ends ota_g2
