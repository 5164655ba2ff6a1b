* ota_g2: fully differential two-stage Miller OTA for the gain-of-2 stage (design review N9)
* Stage 1: PMOS input pair at VICM (0.21-0.38 V) folded into NMOS cascodes, PMOS cascoded loads.
* Stage 2: NMOS common-source drivers with PMOS current-source loads; Miller Cc with a series rppd
* (left-half-plane zero). Output common mode VDD/2 through CMC by cmfb_g2.
* Why two stages and not a gain-boosted folded cascode: the swing row (gain within 6 dB of its value
* at the common mode out to +-0.3 V per side at 1.08 V, -40 C) asks 0.24 V from each rail at the
* outputs; a cascoded output (boosted or not) puts two devices there, one device per side here: the
* gain at +-0.27 V per side is 78.6 dB against 79.8 dB at the common mode, range 375 mV (swing,
* ss_cold, 2026-12-24, schematic; the 1.64 pF cut 77.6 against 78.8 dB, 375 mV). No booster loops, so
* no booster doublets to settle.
* Why CMC drives the VN branch and not the output loads: the loads are fixed IB copies, so stage 2 is
* class A with known currents; CMC feeds three of the ten units of the branch that sets VN (the sinks'
* gate): CMC up -> VN down -> sinks pull less -> stage-1 outputs up -> outputs down (negative), and
* that share keeps the common-mode loop at 3.8-5.5 MHz, under the VN node's pole, pm 69.4-73.0 deg
* (stab_g2, three corners, 2026-12-24, schematic).
* All currents are copies of the 10 uA IB diode (PMOS unit 8u/2u = 5 uA, used by m only: the kit's
* PSP model gave one 16u/2u NMOS 36 % more current than 2 x 8u/2u at the same bias, scratch .op, tt,
* VGS 0.26 V, so no ratio here is made by width): tail 100 uA, NMOS sinks 100 uA a side, stage-1
* branches 50 uA a side, VN/VNC branch 50 uA, VPC branch 5 uA, output loads 110 uA a side; 485 uA at
* 10 uA IB, 472.6 uA with the bias block's IB (stab_g2 iota_ua, tt, 2026-12-24, schematic; 282.8 at
* ss_cold, 711.0 at ff_hot). That is over the architecture's 350 uA for this OTA: the 1.64 pF cut
* (tail 40 uA, branches 20 uA) drew 326.9 uA. Power-down: pd_current ipd_ua 2.73 at ff_hot against
* 2.71 (2026-12-24, schematic).
* Noise (noise_in, attempt 3): Cc, not the load, sets the noise bandwidth of a Miller pair, so the
* sampled thermal noise goes as kT/Cc at a given GBW. The 1.64 pF cut read ota_g2_th_uv 11.58 uV at
* tt (10.85 ss_cold, 12.41 ff_hot) and vn_uv 15.06 (14.49, 15.72); this cut, with Cc 4.5 pF and 2.5
* times the stage-1 currents, reads ota_g2_th_uv 7.40 uV (6.94, 7.93) and vn_uv 12.08 uV (11.78,
* 12.44) against the 13 uV row (noise, 85 C, 2026-12-24, schematic). ota_g2's own term is still over
* the architecture's 5.5 uV; the row is met through the sum. The stage's gain is unmoved: gain_ab,
* nominal, tt: gain_err_pct 0.027 against 0.025 for the 1.64 pF cut (2026-12-24, schematic).
* CMC = V(IB) gives the nominal currents (XMBC is three IB units beside seven fixed ones).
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
* tail: 20 units, 100 uA = twice a stage-1 branch (50 uA), so a fully steered pair never cuts a
* cascode off (in the 40 uA cut, 10 units against 20 uA branches cut it off: 1e-4 settling 131 ns
* instead of 113 ns, scratch closed-loop step, ss_cold, 2026-12-23, schematic). 2.5 times the 1.64 pF
* cut's 40 uA, for the input pair's gm (see the Miller capacitors)
XMT TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* input pair 240u/0.5u a side (30 units, 3.75 times the 1.64 pF cut's 64u for 2.5 times its current,
* deeper in weak inversion): gm 1.126 mS at 48.6 uA (gm/Id 23.2) against 0.409 mS at 19.4 uA (21.0),
* 2.76 times, Cc's ratio (scratch .op of stab_g2's amplify copy, tt, 2026-12-24, schematic); body on
* the common source
XM1 FN INP TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=30 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 FP INN TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=30 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* NMOS sinks: 20 units of 9u/1.5u (twice the VN diode): 50 uA input + 50 uA branch, the tail's scale:
* gm 1.88 mS, 1.67 times the pair's (1.84 in the 1.64 pF cut, same .op), so their share of the noise
* does not grow. L = 1.5u keeps the gate load on VN (and its pole in the common-mode loop) down;
* W/L 6 keeps VGS low so the cascodes fit
XMN1 FN VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=20 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMN2 FP VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=20 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* NMOS cascodes: 10 x 8u/1u at the branch's 50 uA (the 1.64 pF cut's density). Stage 1's output
* AN/AP sits at the drivers' VGS (0.33 V at ff_hot, scratch .op, 10 uA IB), so the fold node must
* stay near the sinks' VGS:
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
* ratio) at every corner. CMC's share: with the stage-1 currents 2.5 times the 1.64 pF cut's, 1 unit of
* 10 left the common-mode loop at 34.8 dB and 2.31 MHz (pm 79.6 deg) against the 1.64 pF cut's 42.5 dB
* and 6.13 MHz (66.4 deg); 3 of 10 gave 41.0 dB, 4.63 MHz (71.6 deg), 4 of 10 42.2 dB, 5.25 MHz
* (69.4 deg) (stab_g2 t0_cmfb_db, fc_cmfb_mhz, tt, 2026-12-24, schematic). 4 of 10 lost the swing
* bench's operating point at tt (its CMC servo, 10 V/V on four units: "timestep too small" at node
* cmc_g2 at -0.235 V a side); 3 of 10 and 1 of 10 completed it (swing, tt, 2026-12-24, schematic)
XMBF VNC IB VDD VDD sg13_lv_pmos w=8u l=2u m=7 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBC VNC CMC VDD VDD sg13_lv_pmos w=8u l=2u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNCD VNC VNC VN VSS sg13_lv_nmos w=8u l=1u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMND VN VN VSS VSS sg13_lv_nmos w=9u l=1.5u m=10 as=3.06p ad=3.06p ps=18.68u pd=18.68u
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
* Miller capacitors 4.5 pF (54.8 um square) with rppd 1u x 8u (about 2.1 kohm) in series. Cc, not the
* 5 pF load, sets the noise bandwidth, so the sampled thermal noise goes as kT/Cc: 2.75 times the
* 1.64 pF cut's Cc (33 um square, rppd 1u x 16u) with 2.5 times its input-pair current keeps
* GBW = gm1/Cc: ugf_mhz 27.7 against 27.6, loop crossover 14.5 against 15.0 MHz, pm 76.1 against 75.6
* deg (stab_g2, tt, 2026-12-24, schematic). Rz halved so that Rz*Cc, and the zero against the
* crossover, stays near the 1.64 pF cut's, whose zero above the crossover settled fastest (a variant
* with 18u resistors and 1.9-2.2 pF put it near the crossover: GBW read higher, the step settled
* slower, 149-169 ns, scratch closed-loop step, ss_cold, 2026-12-23). Rz swept at tt (stab_g2,
* 2026-12-24, schematic): 4u pm 56.8 deg (fails), 5u 61.9, 6u 66.8, 7u 71.6, 8u 76.1, 12u 90.3 with
* ugf 42.2 MHz (the zero near the crossover again); 6u read 11.88 uV in noise against 12.08 at 8u.
* (The sweep ran with CMC on 4 of 10 units; at 8u the differential margin read the same to 0.003 deg
* and noise the same to 0.1 nV with 3 of 10.)
XCC1 OUTP ZP cap_cmim w=54.8u l=54.8u
XCC2 OUTN ZN cap_cmim w=54.8u l=54.8u
XRZ1 ZP AN VSS rppd w=1u l=8u
XRZ2 ZN AP VSS rppd w=1u l=8u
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
* No wire-load stand-ins: the cell is drawn (layout/gain2_core.py; DRC clean and LVS matched, signoff
* run signoff/argent_delta_core.toml --only drc,lvs,pex, 2026-12-24), and its wiring comes from the
* extraction: AN/AP 45.2/44.7 fF, FN/FP 63.1/64.0 fF at tt (2026-12-24). The schematic runs of the
* main configuration therefore carry none of it.
.ends ota_g2
