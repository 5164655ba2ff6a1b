* bias: constant-gm current reference (rppd) with start-up and power-down
* Outputs: IBG2, IBI1, IBI2 sink 10 uA each out of an OTA's IB diode (NMOS, 4 x the core device);
* VICM (about 0.33 V) for every virtual ground, decoupled by 3 pF.
* Core 2.5 uA a branch; own supply current 7 uA at 1.2 V, 27 C (37 uA with the three outputs).
* EN low: VBN, VICM and the start-up node clamped to VSS, VBP to VDD: no current.
.subckt bias VDD VSS EN IBG2 IBI1 IBI2 VICM
* enable inverter: ENB drives the NMOS clamps and the start-up pull-up
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* core: M2 = 8 x M1 with RS (49 kOhm, 190 squares) in its source: I = dVgs/RS, gm(M1) set by RS
* L = 2u everywhere for mirror accuracy at the outputs' higher Vds
XM1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 VBP VBN RSN VSS sg13_lv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRS RSN VSS VSS rppd w=0.5u l=95u
XMP1 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* outputs: 4 x M1, 10 uA each into an OTA's IB diode (drain at VDD - 0.55 V)
XMO1 IBG2 VBN VSS VSS sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2 IBI1 VBN VSS VSS sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3 IBI2 VBN VSS VSS sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VICM = VDD - I*RV - VSG(MR): MR replicates the OTAs' input device (8u/0.5u at 0.6 uA/um, body
* on source) at half the density; I*RV (200 kOhm, 770 squares) is the tail's headroom and grows with
* temperature as the PMOS threshold falls: VICM 0.33 to 0.38 V at the three corners (bias_start),
* but 0.21 V at ss, 1.08 V, 85 C (noise bench), a crossing not yet checked for the OTAs' input range
XRV VDE VS VSS rppd w=0.5u l=385u
* enable switch at RV's top: with VICM clamped low, RV and MR would otherwise conduct
XMVE VDE ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR VICM VICM VS VS sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMV VICM VBN VSS VSS sg13_lv_nmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 3 pF (45 um square) takes the virtual-ground reset switches' charge
XCV VICM VSS cap_cmim w=45u l=45u
* start-up: with VBN low, SU is pulled high by a weak PMOS (0.3u/20u, about 0.2 uA) and MS1 pulls
* VBP down; once VBN is up, MSN (4u/0.5u) holds SU at a few mV and MS1 is off
XMSP SU ENB VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN SU VBN VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 VBP SU VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* power-down clamps
XKN VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKV VICM ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKS SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
