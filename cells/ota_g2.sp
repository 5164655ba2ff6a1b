* ota_g2: fully differential folded-cascode OTA for the gain-of-2 stage
* PMOS input pair at VICM (about 0.3 V), output common mode VDD/2 set through CMC by cmfb_g2.
* All currents are copies of the 10 uA IB diode (PMOS unit 5 uA = 8u/2u): tail 110 uA, NMOS sinks
* 100 uA a side, output branches 45 uA a side, bias branches 20 uA; 230 uA at 10 uA IB.
* CMC = V(IB) gives the nominal output currents (output sources are 9 IB-diode units).
* PD high: IB, CMC and VPC clamped to VDD, VN and VNC to VSS; no branch conducts.
.subckt ota_g2 VDD VSS INP INN OUTP OUTN CMC IB PD
* power-down inverter for the PMOS clamps
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IB diode: 2 units; long L so the copies at low Vds (tail, output sources) stay close in ratio
XMIB IB IB VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* tail: 22 units, 110 uA (GBW >= 30 MHz into 4.5 pF needs gm1 about 0.9 mS)
XMT TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u m=22 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* input pair 96u/0.5u a side, near weak inversion for gm/Id; body on the common source
* (no body effect: the tail keeps 0.25 V at 1.08 V, -40 C with VICM 0.33 V)
XM1 FN INP TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 FP INN TAIL TAIL sg13_lv_pmos w=8u l=0.5u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* NMOS sinks: 20 units of 4u/2u (5 uA each) = 100 uA, 55 folded + 45 output branch
XMN1 FN VN VSS VSS sg13_lv_nmos w=4u l=2u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 FP VN VSS VSS sg13_lv_nmos w=4u l=2u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS cascodes: wide for a low saturation voltage (output down to 0.24 V at 1.08 V)
XMC1 OUTN VNC FN VSS sg13_lv_nmos w=16u l=1u m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMC2 OUTP VNC FP VSS sg13_lv_nmos w=16u l=1u m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* PMOS cascodes: wide for a low saturation voltage (output up to 0.84 V at 1.08 V)
XMPC1 OUTN VPC PN VDD sg13_lv_pmos w=16u l=1u m=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPC2 OUTP VPC PP VDD sg13_lv_pmos w=16u l=1u m=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* output sources driven by CMC: 9 units, 45 uA at CMC = V(IB)
XMPT1 PN CMC VDD VDD sg13_lv_pmos w=8u l=2u m=9 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPT2 PP CMC VDD VDD sg13_lv_pmos w=8u l=2u m=9 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* VN: 2 units (10 uA) into an NMOS diode of 2 sink units
XMB1 VN IB VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMND VN VN VSS VSS sg13_lv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* VNC: 1 unit (5 uA) into a narrow long NMOS diode: sinks at Vds 0.15 to 0.22 V over the corners
XMB2 VNC IB VDD VDD sg13_lv_pmos w=8u l=2u m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNCD VNC VNC VSS VSS sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VPC: 1 sink unit (5 uA) out of a narrow PMOS diode: output sources at Vsd 0.17 to 0.22 V
XMB3 VPC VN VSS VSS sg13_lv_nmos w=4u l=2u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCD VPC VPC VDD VDD sg13_lv_pmos w=1u l=1.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down clamps
XMKIB IB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKCM CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKPC VPC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN VN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKNC VNC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire loads: folding nodes and outputs, 20 fF each (estimate)
XWFN FN VSS cap_cmim w=3.65u l=3.65u
XWFP FP VSS cap_cmim w=3.65u l=3.65u
.ends ota_g2
