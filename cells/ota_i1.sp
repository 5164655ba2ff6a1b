* ota_i1: fully differential folded-cascode OTA of the first integrator (int1).
* PMOS input pair at VICM ~0.3 V; NMOS folding sinks under a double NMOS cascode (the kit's NMOS
* reaches gm/gds of only 20-30 at these drain voltages, so one cascode leaves ~50 dB); single PMOS
* cascode on the branch sources, which are ratioed copies of the IB diode driven by CMC
* (CMC = V(IB) gives the nominal output common mode).
* Loads: Cf1 32 pF feedback, Cs1 2 pF in phase 1, int2's Cs2 1 pF in phase 2, CMFB capacitors.
* Swing: +-0.08 V per side about VCM; the NMOS stack takes ~0.2 V (sinks) + 0.12 V (first cascodes) below
* the second cascodes, which keep >0.13 V at the lowest output (0.46 V at 1.08 V, -40 C).
* Currents (IB = 10 uA): tail 30 uA, branches 2 x 10 uA, bias 3 x 2.5 uA, IB 10 uA: 67.5 uA nominal
* (67-72 uA over the corners).
* PD high: IB, CMC and VCP to VDD; VBN, VCN1 and VCN2 to VSS; every branch off.
.subckt ota_i1 VDD VSS INP INN OUTP OUTN CMC IB PD
* power-down inverter (minimum devices, no static current)
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IB diode: 4 units of 2u/1u (2.5 uA a unit, Vsg ~0.51 V at tt); small units keep CMC's gate load
* (branch sources) near 0.25 pF
XMIB IB IB VDD VDD sg13_lv_pmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail: 12 units = 30 uA (input gm ~0.5 mS for ~20 MHz GBW on 2.4 pF)
XMT TAIL IB VDD VDD sg13_lv_pmos w=2u l=1u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: 15 uA each in weak inversion (gm/Id ~17); bulk on TAIL (own n-well: no body effect at
* VICM 0.3 V); INP drives the fold under OUTN so that OUTP follows INP
XM1 FN INP TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 FP INN TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* folding sinks: 11 units of 2u/2u = 25 uA at their 0.15 V drain (15 uA input + 10 uA branch), from VBN
XMSP FP VBN VSS VSS sg13_lv_nmos w=2u l=2u m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN FN VBN VSS VSS sg13_lv_nmos w=2u l=2u m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
XMPSP SP CMC VDD VDD sg13_lv_pmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSN SN CMC VDD VDD sg13_lv_pmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bias: VBN diode (one sink unit at 2.5 uA)
XMB1 VBN IB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bias: one 2.5 uA branch: VCN2 -[RA 48k]- VCN1 = Vgs(replica 1u/1u, twice the cascodes' density) + 2.5 uA
* x RB 56k; the density step adds ~n Ut ln2 (PTAT, as saturation needs): sinks' Vds 0.18-0.2 V, first
* cascodes' Vds ~0.115 V
XMB2 VCN2 IB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRA VCN2 VCN1 VSS rppd w=0.5u l=92u b=0
XMCB VCN1 VCN1 RCN VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRB RCN VSS VSS rppd w=0.5u l=108u b=0
* bias: VCP = VDD - 2.5 uA x 100k - Vsg(replica 1u/1u, twice the cascodes' density): sources' Vsd
* ~0.27 V (the PMOS half of the output resistance; the top has 0.46 V above the highest output)
XMB3 VCP VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
