* bias: constant-gm current reference (rppd) with start-up and power-down, and the VICM buffer
* Outputs: IBG2 sinks about 11 uA, IBI1 and IBI2 10 uA each, out of an OTA's IB diode (NMOS
* copies of the core device);
* VICM (about 0.33-0.38 V) for every virtual ground, from a buffer (design review N3).
* Unit: one core device's current, 2.5 uA nominal (2.4 uA at tt, 1.5 uA at ss_cold, 3.7 uA at ff_hot:
* bias_start iout_ua / 4). Own supply current about 11 units (core 2, VICM reference 2, buffer 8 nominal):
* 26.7 uA at tt, 55.9 uA with the three outputs (budget 60 uA; bias_start ibias_ua, tt, 2026-12-23,
* schematic).
* EN low: VBN, VR, VG, VICM and the start-up node clamped to VSS, VBP and the buffer's gate node X
* to VDD: leakage only (0.32 uA at ff_hot, 0.13 uA before the buffer; scratch .op, 2026-12-23,
* schematic), VICM held at VSS.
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
* outputs into an OTA's IB diode (drain at VDD - 0.55 V). IBG2: 4 x M1 at 1.1 times its width
* (1.10-1.13 times its current at the three corners: the narrow device loses some width), so that
* ota_g2's loops at the band's low end reach the OTA loop contract's crossovers (fc_g2_*), which
* 10 uA left 7-12 % short (stab_g2); 1.2 times the current would put idd_active at about 800 uA
XMO1 IBG2 VBN VSS VSS sg13_lv_nmos w=2.2u l=2u m=4 as=0.748p ad=0.748p ps=5.08u pd=5.08u
* IBI1, IBI2: 4 x M1, 10 uA each
XMO2 IBI1 VBN VSS VSS sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3 IBI2 VBN VSS VSS sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VICM reference VR = VDD - I*RV - VSG(MR): MR replicates the OTAs' input device (8u/0.5u at
* 0.6 uA/um, body on source) at half the density; I*RV (200 kOhm, 770 squares) is the tail's
* headroom and grows with temperature as the PMOS threshold falls. MR carries one unit: MV sinks two,
* the level shifter's replica MFR returns one into VR. VR's own source resistance is about 214 kOhm
* (RV); it drives only the replica's gate node VG, never the switched load.
XRV VDE VS VSS rppd w=0.5u l=385u
* enable switch at RV's top: with VR clamped low, RV and MR would otherwise conduct
XMVE VDE ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR VR VR VS VS sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMV VR VBN VSS VSS sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* level shift: VG = VR + VGS(MFR), MFR a copy of the follower MF at the same current (one unit, from
* MGS), body on VSS as MF's, so that MF's source sits at VR
XMGS VG VBP VDD VDD sg13_lv_pmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFR VG VG VR VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1 pF on VG (26 um square): holds MF's gate against the output steps coupled through its Cgs
* (estimated 50 fF); with about 230 kOhm behind it, tau about 0.25 us at start-up (estimate)
XCG VG VSS cap_cmim w=26u l=26u
* VICM buffer: a flipped voltage follower with a PMOS pull-up. MF (8u/1u, near weak inversion) carries a
* fixed unit from MIX, so its VGS does not move with the load; MP (6 x 6u/0.5u) takes the load's
* current, driven from MF's drain X; MSK sinks 7 units, so MP idles at 6 units. When the switched
* load pulls VICM down, MF pulls X down and MP sources more (class A-B in that direction); pushed
* up, MP turns off and MSK's 7 units pull VICM back: this direction is the slower one (at ss_cold,
* with MSK 4 units, MP 3 and RX 70 kOhm, 4.4 mV were left one cycle after the bench's 0.8 pC push;
* as drawn, 0.3 mV; bias_start, 2026-12-23, schematic).
XMIX X VBP VDD VDD sg13_lv_pmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF X VG VICM VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP VICM X VDD VDD sg13_lv_pmos w=6u l=0.5u m=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMSK VICM VBN VSS VSS sg13_lv_nmos w=2u l=2u m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* X's conductance: RX (50 kOhm, 192 squares) to XR, the gate of MD (one MP unit at one unit of
* current, so XR sits at X's own level and RX carries no current at rest). The loop's output pole
* (VICM's capacitance) dominates; RX puts the pole at X (about 0.1-0.2 pF) above the loop's
* crossover: at ff_hot a 23 mV step overshoots by 0.9 mV (35 kOhm: 0.2 mV, but 0.9 mV left at
* ss_cold one cycle on; bias_start, 2026-12-23, schematic). DC output resistance gX / (gm(MF) gm(MP)):
* 0.84-1.25 kOhm at tt, ss_cold, ff_hot and ss/ff at 1.08 V, 85 C (scratch .dc, +-2 uA, schematic).
XRX X XR VSS rppd w=0.5u l=96u
XMD XR XR VDD VDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDS XR VBN VSS VSS sg13_lv_nmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 20 pF on VICM (two 10 pF, 81.65 um squares): the output pole, and the first share of every
* switched load's charge
XCV1 VICM VSS cap_cmim w=81.65u l=81.65u
XCV2 VICM VSS cap_cmim w=81.65u l=81.65u
* start-up: with VBN low, SU is pulled high by a weak PMOS (0.3u/20u, about 0.2 uA) and MS1 pulls
* VBP down; once VBN is up, MSN (4u/0.5u) holds SU at a few mV and MS1 is off
XMSP SU ENB VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN SU VBN VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 VBP SU VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* power-down clamps
XKN VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKS SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKR VR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKG VG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKX X EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* VICM's clamp: 2u against the 20 pF (about 1 kOhm at tt)
XKV VICM ENB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias
