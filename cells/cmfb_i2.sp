* cmfb_i2: switched-capacitor common-mode feedback of ota_i2.
* C1 (OUTx to CMC) senses the output common mode continuously; C2 is refreshed to VCM - VBCM in P1
* (the integrators' integrating phase, so that the settling outputs carry only C1) and joins C1 in
* P2; in steady state CMC - V(out cm) = VBCM - VCM, so CMC = V(IB) at an output common mode of VCM.
* C1 = C2 = 60 fF. ota_i2's CMC input is its two output sources' gates (2 x 5 units of 2u/1u), several
* times C1, which divides the sensed common mode down: the common-mode loop crosses at about 4 MHz
* (14 MHz with the folded-cascode ota_i2) with 93.7-98.1 deg of margin (stab_i2, three corners,
* 2026-12-24, schematic).
* Switches: minimum transmission gates (the nodes sit near mid-rail, 0.5-0.8 V); their Ron, tens of
* kohm at 1.08 V and -40 C, charges C2 within a few ns of a 180 ns phase; no static current.
* PD high: CMC to VDD (branch sources off); every switch is open when the phases are low.
.subckt cmfb_i2_tg A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP A CB B VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cmfb_i2_tg

.subckt cmfb_i2 VDD VSS OUTP OUTN CMC VCM VBCM PD P1 P1B P2 P2B
XC1P OUTP CMC cap_cmim w=6.32u l=6.32u
XC1N OUTN CMC cap_cmim w=6.32u l=6.32u
XC2P TP BP cap_cmim w=6.32u l=6.32u
XC2N TN BN cap_cmim w=6.32u l=6.32u
* P1: refresh C2 to VCM (top) and VBCM (bottom)
XS1TP TP VCM P1 P1B VDD VSS cmfb_i2_tg
XS1BP BP VBCM P1 P1B VDD VSS cmfb_i2_tg
XS1TN TN VCM P1 P1B VDD VSS cmfb_i2_tg
XS1BN BN VBCM P1 P1B VDD VSS cmfb_i2_tg
* P2: C2 across C1 (top to the output, bottom to CMC)
XS2TP TP OUTP P2 P2B VDD VSS cmfb_i2_tg
XS2BP BP CMC P2 P2B VDD VSS cmfb_i2_tg
XS2TN TN OUTN P2 P2B VDD VSS cmfb_i2_tg
XS2BN BN CMC P2 P2B VDD VSS cmfb_i2_tg
* power down: CMC to VDD
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD CMC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cmfb_i2
