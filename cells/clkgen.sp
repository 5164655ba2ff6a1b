* clkgen: non-overlapping phase generator for Argent-Delta (T = 390.625 ns, CLK 50 % duty).
* Each cycle starts at CLK's rise. Sequence inside one cycle:
*   CLK rise: Q2E falls, Q2 (and F*, V*/T* phase-2 parts) falls d_e later;
*             gap after Q2 is low: Q1, Q1E, DP/DN, R, RE (and V*, T*) rise.
*   R slot:   RE falls after the rppd-cmim slot delay (47 ns at tt), R falls d_e later;
*             gap after R is low: G1, G1E rise (S1 or S2, T* again).
*   CLK fall: Q1E and G1E fall, Q1 and G1 (S*, DP/DN) fall d_e later;
*             gap after Q1 and G1 are low: Q2, Q2E (F*, V*, T*) rise.
* d_e (early phases) is one rppd-cmim delay of CLK: 2 ns at tt, 1.5 ns at ff, 3 ns at ss_cold.
* Each gap is an rppd-cmim delay driven by the loaded line that must be off, so it includes that
* line's own edge. T* = R or G1E or Q2-gated: T* drops for the R-to-G1 gap, as its definition
* has it.
* A/B: a C2MOS toggle clocked by R (slave open while R is high), so it changes while every
* A/B-gated line is low; EN low holds R low and the slave keeper forces state A (X = 0). A phase 2
* before the first CLK rise is A; the first full cycle after EN rises is B.
* EN low: every NAND3 core gate is held high, so every line is low and every complement high;
* each RC sits at a rail with both ends equal, so no static current flows.
* DP = Q1.D.!DB, DN = Q1.DB.!D: with D = DB (latch unresolved or reset) neither closes.
* Loads (benches/clk_order.sp models them as kit MOS gates plus 40-100 fF of estimated wire):
* S1/S2 474 um NMOS, S1B/S2B 948 um PMOS, F1/F2 448 um NMOS, F1B/F2B 800 um PMOS, R 168 um NMOS,
* RB 336 um PMOS, RE 96 um NMOS, T1/T2 48 um NMOS, V*/V*B two bootstrapped cells each, Q1/Q1B/Q2/Q2B
* the CMFB switches (Q2/Q2B also int2's sampling TGs and comp), Q1E 12 um, Q2E 24 um, DP/DN 14 um
* NMOS, DPB/DNB 28 um PMOS. In each TG pair the complement is driven from the true line and turns
* off last; the gaps read the complements (hi1, hi2, hi3).
* clk_order, schematic, 2026-12-23: min_gap_ns 6.86 (tt), 9.60 (ss_cold), 5.47 (ff_hot),
* 9.04 (ss_cold at 85 C), 5.73 (ff_hot at 1.08 V); slowest 10-90 % edge 0.68 / 1.01 / 0.48 /
* 1.07 / 0.62 ns (DP/DN, nor3_2); S*, F*, R, RE and complements 0.62 ns or less, T1/T2 0.87 ns.
* 195 MOS. Cells: sg13g2_stdcell (port order Y A B C VDD VSS).
.subckt clkgen VDD VSS CLK EN D DB RE R RB S1 S1B S2 S2B F1 F1B F2 F2B V1 V1B V2 V2B T1 T2
+ Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB

* ---- clock input and the early-phase delay d_e ----
XIck0 ckb CLK VDD VSS sg13g2_inv_1
XIck1 ck ckb VDD VSS sg13g2_inv_1
* d_e: 12.8 kohm x 150 fF (2 ns at tt with the gates): an early phase has opened its switch
* before the late one starts to
XRd ck rcd VSS rppd w=0.5u l=25u
XCd rcd VSS cap_cmim w=10u l=10u
XIckd0 ckdb rcd VDD VSS sg13g2_inv_1
XIckd1 ckd ckdb VDD VSS sg13g2_inv_1

* ---- gap after phase 2: RC (51 kohm x 150 fF, about 5 ns at tt) driven by hi2 = Q2 or F1 or F2,
* taken from the loaded complement lines (each complement is the last of its pair to turn off:
* it is driven from the true line) ----
XNhi2 hi2 Q2B F1B F2B VDD VSS sg13g2_nand3_1
XR2 hi2 rc2 VSS rppd w=0.5u l=100u
XC2 rc2 VSS cap_cmim w=10u l=10u
XIc2 c2 rc2 VDD VSS sg13g2_inv_1

* ---- gap after phase 1 and G1: hi1 = Q1 or S1 or S2, from the loaded complement lines ----
XNhi1 hi1 Q1B S1B S2B VDD VSS sg13g2_nand3_1
XR1 hi1 rc1 VSS rppd w=0.5u l=100u
XC1 rc1 VSS cap_cmim w=10u l=10u
XIc1 c1 rc1 VDD VSS sg13g2_inv_1

* ---- core phase gates (active low); EN low holds all high ----
XNq1e q1en c2 EN ck VDD VSS sg13g2_nand3_1
XNq1 q1n c2 EN ckd VDD VSS sg13g2_nand3_1
XNq2e q2en c1 EN ckb VDD VSS sg13g2_nand3_1
XNq2 q2n c1 EN ckdb VDD VSS sg13g2_nand3_1

* ---- phase drivers: Q1/Q2 carry every stage and CMFB (up to 250 fF), x4; others x2 ----
XDq1e Q1E q1en VDD VSS sg13g2_inv_2
XDq1 Q1 q1n VDD VSS sg13g2_inv_4
XDq1b Q1B Q1 VDD VSS sg13g2_inv_2
XDq2e Q2E q2en VDD VSS sg13g2_inv_2
XDq2 Q2 q2n VDD VSS sg13g2_inv_4
XDq2b Q2B Q2 VDD VSS sg13g2_inv_2

* ---- R slot: rppd-cmim from Q1's rise, 153 kohm x 385 fF (tau 61 ns at tt). The capacitor
* discharges from VDD into Q1B and the inverter trips on the way down, at 0.48-0.50 VDD at every
* corner (on the way up the trip moved from 0.53 to 0.61 VDD), so the slot follows rppd x cmim:
* about 38 ns at ff_hot (bcs), 47 ns at tt, 61 ns at ss_cold (wcs). The PMOS refills the capacitor
* to VDD while Q1 is low, so every slot starts from the same level.
XR40 Q1B rc40 VSS rppd w=0.5u l=300u
XC40 rc40 VSS cap_cmim w=16.0u l=16.0u
XMr40 rc40 Q1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIt40 t40 rc40 VDD VSS sg13g2_inv_1
XIt40a t40b t40 VDD VSS sg13g2_inv_1
* RE = Q1 and not t40: falls at the trip; R falls d_e later (same 12.8 kohm x 150 fF delay of t40;
* t40xn = not t40, delayed). Each line is one inverter from an active-low gate:
* RE (96 um NMOS gate) inv_8; R (168 um NMOS plus RB's input) inv_16; RB (336 um PMOS) inv_16
* driven by the loaded R line, so RB is the last of the pair to turn off.
XRx t40 rcx VSS rppd w=0.5u l=25u
XCx rcx VSS cap_cmim w=10u l=10u
XIt40x t40xn rcx VDD VSS sg13g2_inv_1
XNre ren Q1 t40b VDD VSS sg13g2_nand2_1
XDre RE ren VDD VSS sg13g2_inv_8
XNr rn Q1 t40xn VDD VSS sg13g2_nand2_2
XDr R rn VDD VSS sg13g2_inv_16
XDrb RB R VDD VSS sg13g2_inv_16

* ---- gap after R: RC (51 kohm x 150 fF) driven by hi3 = V1 or V2, from the loaded V1B and V2B
* lines: V* = R or F*, and V*B is driven from V*, so both high means R, V1 and V2 are all off ----
XNhi3 hi3 V1B V2B VDD VSS sg13g2_nand2_1
XR3 hi3 rc3 VSS rppd w=0.5u l=100u
XC3 rc3 VSS cap_cmim w=10u l=10u
XIc3 c3 rc3 VDD VSS sg13g2_inv_1

* ---- G1 (internal): after R plus the gap, to Q1's fall; G1E to Q1E's fall. t40 blocks the
* stale c3 at the start of the slot. ----
XNg1 g1n Q1 t40 c3 VDD VSS sg13g2_nand3_1
XNg1e g1en Q1E t40 c3 VDD VSS sg13g2_nand3_1

* ---- A/B toggle: C2MOS master (open while R low) and slave (open while R high) ----
* X = 1 in cycle B, XA = not X = 1 in cycle A; EN low: XA = 1, and the slave keeper (open,
* since R is low) drives X = 0. Devices W 0.5/0.75 um: only logic gates load X and XA.
* master clocked inverter, input X, output mb
XMm1p mp1 X VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMm2p mb R mp1 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMm2n mb RB mn1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm1n mn1 X VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIm m mb VDD VSS sg13g2_inv_1
* master keeper, input m, output mb, open while R high
XMk1p kp1 m VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMk2p mb RB kp1 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMk2n mb R kn1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk1n kn1 m VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* slave clocked inverter, input m, output X, open while R high
XMs1p sp1 m VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMs2p X RB sp1 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMs2n X R sn1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1n sn1 m VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* slave keeper: XA = nand(X, EN); clocked inverter XA -> X open while R low
XNs XA X EN VDD VSS sg13g2_nand2_1
XMt1p tp1 XA VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMt2p X R tp1 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMt2n X RB tn1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1n tn1 XA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- gain-stage lines ----
* Loads (gate widths, L 0.13 um): S1, S2 474 um NMOS; S1B, S2B 948 um PMOS; F1, F2 448 um NMOS;
* F1B, F2B 800 um PMOS (gain2's TGs and crossed tops, int1's sampling TGs). Each true line is one
* inv_16 from an active-low nand2_2 (the predriver: inv_16's input is about 30 um of gate), and
* its complement is an inv_16 driven by the loaded true line, so in every pair the complement
* turns off last; the gap RCs (hi1, hi2) read the complements. Edges: benches/clk_order.sp.
* S1 = G1.A, S2 = G1.B, F1 = Q2.A, F2 = Q2.B
XIg1 G1 g1n VDD VSS sg13g2_inv_2
XNs1 s1n G1 XA VDD VSS sg13g2_nand2_2
XNs2 s2n G1 X VDD VSS sg13g2_nand2_2
XNf1 f1n Q2 XA VDD VSS sg13g2_nand2_2
XNf2 f2n Q2 X VDD VSS sg13g2_nand2_2
XDs1 S1 s1n VDD VSS sg13g2_inv_16
XDs2 S2 s2n VDD VSS sg13g2_inv_16
XDf1 F1 f1n VDD VSS sg13g2_inv_16
XDf2 F2 f2n VDD VSS sg13g2_inv_16
XDs1b S1B S1 VDD VSS sg13g2_inv_16
XDs2b S2B S2 VDD VSS sg13g2_inv_16
XDf1b F1B F1 VDD VSS sg13g2_inv_16
XDf2b F2B F2 VDD VSS sg13g2_inv_16
* V1 = R or F2, V2 = R or F1, from the loaded complements (two bootstrapped cells a line, about
* 5 um of gate on V*, 4 um on V*B); V*B from V*, so V*B turns off last (hi3 reads it)
XDv1 V1 RB F2B VDD VSS sg13g2_nand2_2
XDv2 V2 RB F1B VDD VSS sg13g2_nand2_2
XDv1b V1B V1 VDD VSS sg13g2_inv_2
XDv2b V2B V2 VDD VSS sg13g2_inv_2
* T1 = V1 or G1E, T2 = V2 or G1E (48 um NMOS each)
XDt1 T1 V1B g1en VDD VSS sg13g2_nand2_2
XDt2 T2 V2B g1en VDD VSS sg13g2_nand2_2

* ---- DAC gating: DP = Q1.D.!DB, DN = Q1.DB.!D ----
XId dinv D VDD VSS sg13g2_inv_1
XIdb dbinv DB VDD VSS sg13g2_inv_1
XDdp DP q1n dinv DB VDD VSS sg13g2_nor3_2
XDdn DN q1n dbinv D VDD VSS sg13g2_nor3_2
XDdpb DPB DP VDD VSS sg13g2_inv_2
XDdnb DNB DN VDD VSS sg13g2_inv_2
.ends clkgen
