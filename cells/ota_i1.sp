* ota_i1: fully differential folded-cascode OTA of the first integrator (int1).
* PMOS input pair at VICM ~0.3 V; NMOS folding sinks under a double NMOS cascode (the kit's NMOS
* reaches gm/gds of only 20-30 at these drain voltages, so one cascode leaves ~50 dB); single PMOS
* cascode on the branch sources, which are ratioed copies of the IB diode driven by CMC
* (CMC = V(IB) gives the nominal output common mode).
* Loads: Cf1 32 pF feedback, Cs1 2 pF in phase 1, int2's Cs2 1 pF in phase 2, CMFB capacitors.
* Swing: +-0.08 V per side about VCM; the NMOS stack takes ~0.2 V (sinks) + 0.12 V (first cascodes) below
* the second cascodes, which keep >0.13 V at the lowest output (0.46 V at 1.08 V, -40 C).
* Currents (IB = 10 uA): tail 70 uA, branches 2 x 10 uA, bias 3 x 2.5 uA, IB 10 uA: 107.5 uA nominal;
* 113.9 uA at tt, 110.8 at ss_cold, 115.2 at ff_hot by .op, and 102.1 / 55.9 / 161.2 uA with IB at
* bias's band low end (9.0 / 5.2 / 13.8 uA) (scratch .op in stab_i1's networks, 2026-12-26).
* 1/f (design review N7): input pair, sinks and branch sources sized for flicker noise (noise bench,
* 85 C, 2026-12-26, schematic: ota_i1_flicker_uv 3.11 at tt, 3.18 ss_cold, 3.04 ff_hot; 3.70 / 3.82 /
* 3.59 with the 14-unit tail and 12-unit sinks, whose share falls as the pair's gm grows). The pair
* was the one part of the three whose area costs neither the sinks' headroom nor CMC's gate load;
* the IB, tail and bias devices are common mode (below 0.001 uV).
* PD high: IB, CMC and VCP to VDD; VBN, VCN1 and VCN2 to VSS; every branch off.
.subckt ota_i1 VDD VSS INP INN OUTP OUTN CMC IB PD
* power-down inverter (minimum devices, no static current)
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IB diode: 4 units of 5u/2.5u (2.5 uA a unit). The unit is set by the branch sources' 1/f (their
* input-referred share falls as 1/L at a fixed W/L); the price is CMC's gate load, about 100 um2 of
* branch-source gate (stab_i1 at tt: CM loop gain at 10 Hz 10.3 dB against 18.9 dB with 2u/1u units,
* CM crossover 2.7 MHz against 6.2 MHz; phase margins 91-95 deg)
XMIB IB IB VDD VDD sg13_lv_pmos w=5u l=2.5u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* tail: 28 units = 70 uA: int1's phase-1 DAC path and int2's sampling path (ota_i1 holding) need
* the loop at about 11 MHz integrating and 14 MHz holding at ss_cold with IB at the band's low end,
* 5.2 uA; the pair's gate (4 pF at the ground) sets the load, so only gm buys speed, and at 35 uA a
* side the pair leaves weak inversion (36 units: 12.9 MHz at ss_cold for 29 % more tail). ugf 14.0 /
* 11.3 / 16.6 MHz, holding 15.9 / 14.4 / 18.3 (tt / ss_cold / ff_hot, 2026-12-26, schematic; 14
* units gave 9.9 / 7.9 / 12.0 and 11.5 / 11.1 / 13.5)
XMT TAIL IB VDD VDD sg13_lv_pmos w=5u l=2.5u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* input pair: 35 uA each, 30 x 8u/2u = 480 um2 a side for 1/f (about 4 pF of gate oxide at int1's
* ground beside Cf1's 32 pF, which lowers the loop's feedback factor; the tail makes up for it);
* bulk on TAIL (own n-well: no body effect at VICM 0.3 V); INP drives the fold under OUTN so that
* OUTP follows INP
XM1 FN INP TAIL TAIL sg13_lv_pmos w=8u l=2u m=30 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 FP INN TAIL TAIL sg13_lv_pmos w=8u l=2u m=30 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* folding sinks: 20 units of 5u/5u for 35 uA input + 10 uA branch, the current a unit of the earlier
* 12 units at 27.5 uA (11 units gave 25 uA at their 0.15 V drain), from VBN;
* W/L as the first cut's 2u/2u (same saturation voltage), L = 5u for 1/f (500 um2 a side)
XMSP FP VBN VSS VSS sg13_lv_nmos w=5u l=5u m=20 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSN FN VBN VSS VSS sg13_lv_nmos w=5u l=5u m=20 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* first NMOS cascodes (VCN1): 10 uA, 8u/1u, weak inversion, Vds ~0.12 V
XMC1P MP VCN1 FP VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC1N MN VCN1 FN VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* second NMOS cascodes (VCN2): 10 uA, 8u/1u
XMC2P OUTP VCN2 MP VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2N OUTN VCN2 MN VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS cascodes: 10 uA, 8u/1u (gm/gds ~80)
XMCPP OUTP VCP SP VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCPN OUTN VCP SN VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* branch sources on CMC: 4 units = 10 uA each at CMC = V(IB)
XMPSP SP CMC VDD VDD sg13_lv_pmos w=5u l=2.5u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPSN SN CMC VDD VDD sg13_lv_pmos w=5u l=2.5u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* bias: VBN diode (one sink unit at 2.5 uA)
XMB1 VBN IB VDD VDD sg13_lv_pmos w=5u l=2.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNB VBN VBN VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* bias: one 2.5 uA branch: VCN2 -[RA 48k]- VCN1 = Vgs(replica 1u/1u, twice the cascodes' density) + 2.5 uA
* x RB 56k; the density step adds ~n Ut ln2 (PTAT, as saturation needs): sinks' Vds 0.18-0.2 V, first
* cascodes' Vds ~0.115 V
XMB2 VCN2 IB VDD VDD sg13_lv_pmos w=5u l=2.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRA VCN2 VCN1 VSS rppd w=0.5u l=92u b=0
XMCB VCN1 VCN1 RCN VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRB RCN VSS VSS rppd w=0.5u l=108u b=0
* bias: VCP = VDD - 2.5 uA x 100k - Vsg(replica 1u/1u, twice the cascodes' density): sources' Vsd
* ~0.27 V (the PMOS half of the output resistance; the top has 0.46 V above the highest output)
XMB3 VCP VBN VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMCPB VCP VCP RCP VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCP VDD RCP VSS rppd w=0.5u l=192u b=0
* power-down clamps
XMPD1 IB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD3 VCP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD4 VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD5 VCN1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD6 VCN2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_i1
