* ota_i2: fully differential two-stage Miller OTA of the second integrator (int2).
* Stage 1: PMOS input pair at VICM ~0.3 V into NMOS current-source loads. Its outputs A1P/A1N sit at
* the output devices' Vgs, held there by a local common-mode loop: a sense pair on A1P/A1N (one unit
* of the output device each) feeds a PMOS mirror into the loads' diode VGL, so at balance the loads
* sink the input pair's current and the output devices carry a fixed multiple of the sense current.
* Stage 2: class-A NMOS common source against PMOS sources on CMC (CMC = V(IB) gives the nominal
* current). The switched-capacitor CMFB (cmfb_i2, unchanged) acts on this stage alone, one inversion.
* Miller capacitors with series resistors from each output back to the stage-1 node that drives it.
* Swing +-0.27 V per side about VCM (0.27 to 0.81 V at 1.08 V): one device on each side of the output,
* 0.27 V each at the edge against the ~4 Ut (0.12 V at 85 C) a weak-inversion device needs; the
* folded cascode before it stacked two such devices into each 0.27 V and lost its range at 85 C.
* Loads: Cs2 1 pF and Cf2 0.5 pF in phase 1, Cf2 alone in phase 2; the comparator's input gates
* (~20 fF) and the CMFB capacitors on the outputs.
* Currents (IB = 10 uA): IB 10, tail 22, local CM loop 3.7, output stage 2 x ~18: 68.9 uA at tt,
* 62.0 at ss_cold, 73.6 at ff_hot; with IB at bias's band low end (9.0 / 5.2 / 13.8 uA) 61.9 / 31.6 /
* 101.3 uA (scratch .op in stab_i2's networks, 2026-12-26, schematic). The architecture's 30 uA is
* exceeded for int2's phase-1 path (docs/design-notes.md, Integrator amplifiers).
* PD high: IB, CMC and SCM to VDD; VGL, A1P and A1N to VSS; every branch off, the outputs float.
* Power-down leakage at ff_hot, outputs held at VCM (scratch .op of the 7-unit-tail cut): 17 nA from
* VDD and 68 nA into each output (the folded cascode: 32 nA and 37 nA); with this cut the macro's
* pd_current reads 3.10 uA at ff_hot against 2.97 (2026-12-26).
.subckt ota_i2 VDD VSS INP INN OUTP OUTN CMC IB PD
* power-down inverter (minimum devices, no static current)
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IB diode: 10 units of 2u/1u (1 uA a unit; the old 1u/0.5u density, so V(IB), the CMFB's
* reference VBCM, is where it was). One unit for every PMOS source so that the ratios hold; L = 1 um
* for the output sources' resistance (stage-2 gain and the gain of the CM loop).
XMIB IB IB VDD VDD sg13_lv_pmos w=2u l=1u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail: 22 units = 22 uA: int2's phase-1 path (VR8 TG + top switch + this loop, 166 ns) needs the
* loop at 12 MHz or more at ss_cold with IB at the band's low end, 5.2 uA (stab_i2 ugf 17.5 / 12.7 /
* 22.3 MHz at tt / ss_cold / ff_hot, 2026-12-26, schematic; 7 units gave 8.4 / 6.1 / 11.2)
XMT TAIL IB VDD VDD sg13_lv_pmos w=2u l=1u m=22 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: 11 uA each, weak to moderate inversion; L = 1 um for stage-1 gain; about 0.08 pF of
* gate on each ground against Cs2 + Cf2 = 1.5 pF; bulk on TAIL; INP drives A1N, the gate of the
* device that pulls OUTN down (so OUTP follows INP)
XM1 A1N INP TAIL TAIL sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2 A1P INN TAIL TAIL sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* stage-1 loads: 11 uA each; L = 4 um for output resistance; drain at A1, 0.35 V (ff_hot) to
* 0.49 V (ss_cold) (scratch .op, IB at the band's low end and at 10 uA): above 4 Ut at every corner
XML1 A1N VGL VSS VSS sg13_lv_nmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XML2 A1P VGL VSS VSS sg13_lv_nmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* local CM loop: sense pair, one unit of the output device each (~0.9 uA each at balance); gates only
* on A1, so the differential gain is not loaded
XMSP SCM A1P VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMSN SCM A1N VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* PMOS mirror 1:1 (the IB unit: small gate load on SCM, a fast pole)
XMPD SCM SCM VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM VGL SCM VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VGL diode: 1/6 of a load, so the sense pair carries 1/6 of half the tail and each output device
* 20/12 of half the tail. Local loop, broken between the mirror's output and VGL (scratch double
* injection in stab_i2's networks, IB at the band's low end): |T| at most -4.1 dB at any frequency,
* both phases, tt, ss_cold and ff_hot (2026-12-26, schematic, 22-unit tail), so it cannot ring
XMND VGL VGL VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output stage: 20 units of the sense device, ~18 uA. Moderate inversion (W/L 2.5) on purpose: its Vgs
* is A1's level, and a weak-inversion 12u/1u device put A1 at 0.14 V at ff, 85 C, the loads out of
* saturation and the gain at 44 dB. L = 2 um for stage-2 gain.
XMOP OUTP A1N VSS VSS sg13_lv_nmos w=0.25u l=2u m=20 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMON OUTN A1P VSS VSS sg13_lv_nmos w=0.25u l=2u m=20 as=0.085p ad=0.085p ps=1.18u pd=1.18u
* output sources on CMC: 18 units = 18 uA each at CMC = V(IB), near the output devices' 20/24 of the
* tail; CMC sits -1 to +14 mV from V(IB) at tt, ss_cold, ff_hot (scratch .op, 2026-12-26)
XMPSP OUTP CMC VDD VDD sg13_lv_pmos w=2u l=1u m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSN OUTN CMC VDD VDD sg13_lv_pmos w=2u l=1u m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Miller compensation: Cc ~0.29 pF (14 um square) with Rz ~18 kohm (rppd, 70 squares), above
* 1/gm of the output device (a left-half-plane zero). Phase 2 (beta ~1) sets Rz: stab_i2 at the
* band's low end, phase 1 78-79 deg, phase 2 61.4-71.1 deg; a larger Rz raises phase 1's crossover
* through the zero and costs phase 2 (80 squares, 20-unit tail: 58.8 deg at ff_hot; design notes)
XCCP A1N ZP cap_cmim w=14u l=14u
XRZP ZP OUTP VSS rppd w=0.5u l=35u b=0
XCCN A1P ZN cap_cmim w=14u l=14u
XRZN ZN OUTN VSS rppd w=0.5u l=35u b=0
* power-down clamps: IB and CMC high (tail, mirror and output sources off), SCM high (sense mirror
* off), VGL low (loads off), A1P/A1N low (output devices off, no path from the outputs held at VCM)
XMPD1 IB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD3 SCM PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD4 VGL PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD5 A1P PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD6 A1N PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_i2
