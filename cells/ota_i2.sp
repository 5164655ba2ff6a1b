* ota_i2: fully differential folded-cascode OTA of the second integrator (int2).
* PMOS input pair at VICM ~0.3 V; NMOS folding sinks under one NMOS cascode; PMOS branch sources,
* ratioed copies of the IB diode driven by CMC (CMC = V(IB) gives the nominal output common mode).
* Loads: Cs2 1 pF and Cf2 0.5 pF in phase 1, Cf2 alone in phase 2; the comparator's input gates
* (~20 fF) and the CMFB capacitors on the outputs.
* Swing +-0.27 V per side about VCM (0.27 to 0.81 V at 1.08 V): every current source and cascode runs
* in weak inversion (saturated above ~0.1 V at -40 C); sinks and sources get ~0.14 V, cascodes the rest.
* Currents (IB = 10 uA): tail 8 uA, branches 2 x 4 uA, bias 3 x 1 uA, IB 10 uA: 29 uA nominal
* (28-30 uA over the corners).
* PD high: IB, CMC and VCP to VDD; VBN and VCN to VSS; every branch off.
.subckt ota_i2 VDD VSS INP INN OUTP OUTN CMC IB PD
* power-down inverter (minimum devices, no static current)
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IB diode: 10 units of 1u/0.5u (1 uA a unit, weak inversion so that the copies saturate at 0.1 V;
* short so that CMC's gate load, the branch sources, stays near 60 fF)
XMIB IB IB VDD VDD sg13_lv_pmos w=1u l=0.5u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail: 8 units = 8 uA
XMT TAIL IB VDD VDD sg13_lv_pmos w=1u l=0.5u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair: 4 uA each, weak inversion (gm/Id ~22); bulk on TAIL; INP drives the fold under OUTN
XM1 FN INP TAIL TAIL sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 FP INN TAIL TAIL sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* folding sinks: 8 units of 2u/2u = 8 uA (4 uA input + 4 uA branch), mirrored from VBN
XMSP FP VBN VSS VSS sg13_lv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSN FN VBN VSS VSS sg13_lv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS cascodes: 4 uA, 6u/2u (long for gm/gds ~30)
XMCNP OUTP VCN FP VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCNN OUTN VCN FN VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* PMOS cascodes: 4 uA, 8u/1u
XMCPP OUTP VCP SP VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCPN OUTN VCP SN VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* branch sources on CMC: 4 units = 4 uA each at CMC = V(IB)
XMPSP SP CMC VDD VDD sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSN SN CMC VDD VDD sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bias: VBN diode (one sink unit at 1 uA)
XMB1 VBN IB VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias: VCN = Vgs(replica 0.5u/2u at 1 uA, three times the cascodes' density: + n Ut ln3, PTAT as
* saturation needs) + 1 uA x 44k: sinks' Vds ~0.14 V at every corner
XMB2 VCN IB VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB VCN VCN RCN VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRCN RCN VSS VSS rppd w=0.5u l=85u b=0
* bias: VCP = VDD - 1 uA x 57k - Vsg(replica 0.7u/1u, three times the cascodes' density): sources'
* Vsd 0.13-0.15 V
XMB3 VCP VBN VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCPB VCP VCP RCP VDD sg13_lv_pmos w=0.7u l=1u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XRCP VDD RCP VSS rppd w=0.5u l=110u b=0
* power-down clamps
XMPD1 IB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD3 VCP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD4 VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD5 VCN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_i2
