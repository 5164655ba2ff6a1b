* ota_g2: fully differential two-stage Miller OTA for the gain-of-2 stage (design review N9)
* Stage 1: PMOS input pair at VICM (0.21-0.38 V) folded into NMOS cascodes, PMOS cascoded loads.
* Stage 2: NMOS common-source drivers with PMOS current-source loads; Miller Cc with a series rppd
* (left-half-plane zero). Output common mode VDD/2 through CMC by cmfb_g2.
* Why two stages and not a gain-boosted folded cascode: the swing row (gain within 6 dB of its value
* at the common mode out to +-0.3 V per side at 1.08 V, -40 C) asks 0.24 V from each rail at the
* outputs; a cascoded output (boosted or not) puts two devices there, one device per side here: the
* gain at +-0.27 V per side is 77.6 dB against 78.8 dB at the common mode, range 375 mV (swing,
* ss_cold, 2026-12-23, schematic). No booster loops, so no booster doublets to settle.
* Why CMC drives the VN branch and not the output loads: the loads are fixed IB copies, so stage 2 is
* class A with known currents; CMC feeds one of the four units of the branch that sets VN (the sinks'
* gate): CMC up -> VN down -> sinks pull less -> stage-1 outputs up -> outputs down (negative), and
* the share of one unit in four keeps the common-mode loop at 5.1-7.7 MHz, under the VN node's pole
* (stab_g2, three corners, 2026-12-23, schematic).
* All currents are copies of the 10 uA IB diode (PMOS unit 8u/2u = 5 uA, used by m only: the kit's
* PSP model gave one 16u/2u NMOS 36 % more current than 2 x 8u/2u at the same bias, scratch .op, tt,
* VGS 0.26 V, so no ratio here is made by width): tail 40 uA, NMOS sinks 40 uA a side, stage-1
* branches 20 uA a side, VN/VNC branch 20 uA, VPC branch 5 uA, output loads 110 uA a side; 335 uA at
* 10 uA IB, 326.9 uA with the bias block (stab_g2 iota_ua, tt, 2026-12-23, schematic).
* Noise: Cc, not the load, sets the noise bandwidth of a Miller pair: sampled OTA thermal noise
* 11.6 uV (noise bench's method on a scratch copy listing these devices, tt, 85 C, 2026-12-23,
* schematic) against the 5.5 uV budget; input pair, sinks and stage-1 loads give most of it.
* CMC = V(IB) gives the nominal currents (XMBC is one IB unit beside three fixed ones).
* PD high: IB, CMC and VPC clamped to VDD, VNC and stage 1's outputs AN/AP to VSS (VN then falls
* through its diode); nothing conducts.
.subckt ota_g2 VDD VSS INP INN OUTP OUTN CMC IB PD RS
* RS high (gain2's R slot): stage 1's outputs shorted, which empties the Miller capacitors'
* differential charge. Without it the output TGs to VCM could not move the outputs (the Miller loop
* holds them: u fell only from 137 to 117 mV in the 60 ns slot), the output sprang back to 347 mV
* when R opened, and phase 1 began with a 0.6 V step it could not settle in 100 ns at ss_cold: the
* stage read 1.982 (ground differential 2.1 mV at phase 1's end). With a 2u switch: u 11 mV at R's
* end, phase 1 settled to 0.12 mV, stage 2.0004 (scratch gain_ab cycles 12-19, ss_cold, nominal,
* 2026-12-24, schematic). 4u halves the reset's time constant; AN/AP sit at 0.3 V, so an NMOS on
* R's full swing is enough, and its charge goes to both sides alike.
XMRS AN RS AP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* power-down inverter for the PMOS clamps
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IB diode: 2 units; L = 2u so the copies at other Vds stay close in ratio
XMIB IB IB VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* tail: 8 units, 40 uA = twice a stage-1 branch, so a fully steered pair never cuts a cascode off
* (10 units, the rest unchanged, cut it off: 1e-4 settling 131 ns instead of 113 ns, scratch
* closed-loop step, ss_cold, 2026-12-23, schematic)
XMT TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* input pair 64u/0.5u a side, weak inversion (gm/Id 22, scratch .op, ss_cold, 10 uA IB); body on the
* common source
XM1 FN INP TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 FP INN TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* NMOS sinks: 8 units of 9u/1.5u (twice the VN diode): 20 uA input + 20 uA branch. L = 1.5u keeps the
* gate load on VN (and its pole in the common-mode loop) down; W/L 6 keeps VGS low so the cascodes fit
XMN1 FN VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=8 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMN2 FP VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=8 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* NMOS cascodes: 4 x 8u/1u at the branch's 20 uA. Stage 1's output AN/AP sits at the drivers' VGS
* (0.33 V at ff_hot, scratch .op, 10 uA IB), so the fold node must stay near the sinks' VGS:
* VNC = VGS(sink) + VGS(cascode)
XMC1 AN VNC FN VSS sg13_lv_nmos w=8u l=1u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2 AP VNC FP VSS sg13_lv_nmos w=8u l=1u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS cascodes and stage-1 loads (4 units, 20 uA a side): plenty of headroom above AN/AP
XMPC1 AN VPC PN VDD sg13_lv_pmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPC2 AP VPC PP VDD sg13_lv_pmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPT1 PN IB VDD VDD sg13_lv_pmos w=8u l=2u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPT2 PP IB VDD VDD sg13_lv_pmos w=8u l=2u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* VN/VNC branch, 4 units: 3 from IB, 1 from CMC, into two stacked diodes made of the same units as
* the cascodes (XMNCD, 4 x 8u/1u at 20 uA, the cascodes' density) and the sinks (XMND): VN = VGS(sink),
* VNC = VN + VGS(cascode), so the sinks sit at Vds = VGS like their diode (exact ratio) at every corner
XMBF VNC IB VDD VDD sg13_lv_pmos w=8u l=2u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBC VNC CMC VDD VDD sg13_lv_pmos w=8u l=2u m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNCD VNC VNC VN VSS sg13_lv_nmos w=8u l=1u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMND VN VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=4 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* VPC: one sink unit (5 uA) out of a narrow long PMOS diode: stage-1 loads at Vsd 0.31-0.49 V
XMB3 VPC VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPCD VPC VPC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drivers: 2 x 6u/0.5u (W/L 24): moderate inversion, so their VGS (stage 1's output level) leaves the
* NMOS cascode room at ff_hot; at W/L 24 and ff_hot, L = 0.5u gave VGS 0.332 V, 1u 0.303 V, 2u 0.271 V
* (scratch .op, 10 uA IB): the short device's higher threshold is used
XMD1 OUTP AN VSS VSS sg13_lv_nmos w=6u l=0.5u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMD2 OUTN AP VSS VSS sg13_lv_nmos w=6u l=0.5u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* output loads: 22 units, 110 uA a side: sets the slew rate into the 7 pF the output sees in phase 2
XML1 OUTP IB VDD VDD sg13_lv_pmos w=8u l=2u m=22 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XML2 OUTN IB VDD VDD sg13_lv_pmos w=8u l=2u m=22 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Miller capacitors 1.64 pF (33 um square) with rppd 1u x 16u (about 4.2 kohm) in series: the zero
* sits above the loop's crossover: phase margin 84-85 deg (stab_g2, three corners, 2026-12-23,
* schematic); in a variant with 18u resistors and 1.9-2.2 pF the zero came near the crossover and the
* step settled slower (149-169 ns, scratch closed-loop step, ss_cold), though GBW read higher
XCC1 OUTP ZP cap_cmim w=33u l=33u
XCC2 OUTN ZN cap_cmim w=33u l=33u
XRZ1 ZP AN VSS rppd w=1u l=16u
XRZ2 ZN AP VSS rppd w=1u l=16u
* power-down clamps
XMKIB IB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKCM CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKPC VPC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN VNC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 1's outputs (the drivers' gates): with the tail and both cascodes off they float at their
* working level and keep the drivers on, so in power-down the outputs, which RST ties to VCM, drew
* 43 uA from VCM at ff_hot for over a microsecond (pd_current, 2026-12-23, schematic); clamped low
XMKAN AN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKAP AP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* No wire-load stand-ins: the cell is drawn (layout/gain2_core.py), and its wiring comes from the
* extraction (signoff/argent_delta_core.toml): AN/AP 28.3/28.4 fF, FN/FP 30.9/31.3 fF at tt
* (2026-12-24, the drawn leaf with the 20 fF stand-ins it then had; they are gone from both views
* since). The schematic runs of the main configuration therefore carry none of it.
.ends ota_g2
