* cmfb_g2: switched-capacitor common-mode feedback for ota_g2
* CC (always on) senses the output common mode onto CMC; CS is charged to VCM - VBCM in P2 (the
* amplify phase, outputs untouched) and shares its charge with CC in P1. Steady state:
* V(CMC) = V(VBCM) + Vocm - V(VCM), and CMC = V(VBCM) gives ota_g2 its nominal common mode.
.subckt cmfb_g2 VDD VSS OUTP OUTN CMC VCM VBCM PD P1 P1B P2 P2B
* power-down: CMC clamped to VDD (output sources off); all phase lines are low in power-down
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CC 200 fF per side (11.5 um square): small against the 4.5 pF output load
XCCP OUTP CMC cap_cmim w=11.5u l=11.5u
XCCN OUTN CMC cap_cmim w=11.5u l=11.5u
* CS 100 fF per side (8.2 um square): a third of the error corrected per cycle
XCSP AP BP cap_cmim w=8.2u l=8.2u
XCSN AN BN cap_cmim w=8.2u l=8.2u
* P2: CS plates to VCM and VBCM (transmission gates: VCM at mid-rail, VBCM at VDD - 0.55 V)
XM1N AP P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1P AP P2B VCM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2N AN P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2P AN P2B VCM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3N BP P2 VBCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P BP P2B VBCM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4N BN P2 VBCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4P BN P2B VBCM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P1: CS across OUT and CMC (outputs swing 0.24 to 0.84 V: transmission gates)
XM5N AP P1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM5P AP P1B OUTP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6N AN P1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6P AN P1B OUTN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7N BP P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7P BP P1B CMC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8N BN P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8P BN P1B CMC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cmfb_g2
