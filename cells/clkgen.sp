* clkgen: non-overlapping phase generator for Argent-Delta (T = 390.625 ns, CLK 50 % duty).
* Each cycle starts at CLK's rise. Sequence inside one cycle:
*   CLK rise: Q2E falls (one NOR3 from CLK); Q2, F*, V*, T* (phase-2 parts) fall d_e later;
*             gap after F* (and Q2) are low: Q1E rises, then Q1, DP/DN, R, RE, V*, T* d_e later.
*   R slot:   RE falls at the timer's trip (rppd-cmim from Q1's rise), R falls d_e later;
*             gap after RB is high: G1, S1 or S2 and G1E (T*) rise.
*   CLK fall: Q1E falls, G1E with it (T*); Q1, G1, S*, DP/DN fall d_e later;
*             gap after S* (and Q1) are low: Q2E rises, then Q2, F*, V*, T* d_e later.
* Clock contract (architecture; clk_order prints each figure): R slot >= 28 ns, phase 1 (S high)
* >= 135 ns, phase 2 (F high) >= 175 ns, every gap >= 3 ns, every 10-90 % edge <= 1.5 ns, at every
* corner. CLK's high half (195.3 ns) holds the gap, the R slot, a second gap and phase 1, so the
* R slot's timer is sized for 28 ns at its fastest corner (rppd and cmim both bcs) and the gaps for
* 3 ns at theirs; everything left of the half goes to phase 1.
* Structure (the whole-circuit run's time: design review R8): every event is the fewest gates
* chained between its trigger (CLK, a gap RC, the timer) and each line. Each TG pair's gate
* (NAND2/NOR3) drives the complement line and one inverter the true line, so the true line is the
* last of its pair to turn off and the gap RCs read the true lines (NOR3 of Q2, F1, F2 and of Q1,
* S1, S2; the R gap reads RB, which R and V* follow by one gate). d_e (early phases) is one
* rppd-cmim delay of about 1 ns a pair: enough for an early line to cut its switch before the late
* line's edge starts, and short enough that the two edges fall into one burst of time steps.
* A/B: a C2MOS toggle clocked by R (slave open while R is high), so it changes while every A/B-gated
* line is low; EN low holds R low and the slave keeper forces state A (X = 0). A phase 2 before the
* first CLK rise is A; the first full cycle after EN rises is B. The master holds its state on its
* own node through the R slot (at most about 50 ns; no keeper).
* EN low: Q1E and Q2E are held low, so every line is low and every complement high; each RC sits at
* a rail with both ends equal, so no static current flows.
* DP = Q1.D.!DB, DN = Q1.DB.!D: with D = DB (latch unresolved or reset) neither closes.
* Loads (benches/clk_order.sp models them as kit MOS gates plus 40-100 fF of estimated wire):
* S1/S2 474 um NMOS, S1B/S2B 948 um PMOS, F1/F2 448 um NMOS, F1B/F2B 800 um PMOS, R 168 um NMOS,
* RB 336 um PMOS, RE 96 um NMOS, T1/T2 48 um NMOS, V*/V*B two bootstrapped cells each, Q1/Q1B/Q2/Q2B
* the CMFB switches (Q2/Q2B also int2's sampling TGs and comp), Q1E 28 um, Q2E 32 um, DP/DN 78 um
* NMOS, DPB/DNB 156 um PMOS.
* 163 MOS (195 in an earlier cut, 159 before the DAC lines' drivers; docs/design-notes.md, Clocks).
* Cells: sg13g2_stdcell (port order Y A B C VDD VSS); the wide NAND2/NOR gates are hand-drawn MOS,
* 4u/8u fingers (m).
.subckt clkgen VDD VSS CLK EN D DB RE R RB S1 S1B S2 S2B F1 F1B F2 F2B V1 V1B V2 V2B T1 T2
+ Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB

* ---- inputs. Phase 1 ends on CLK's fall delayed by ckd (42 kohm x 150 fF, a few ns):
* ckb = nor2(CLK, ckd) rises that much after CLK falls and falls with CLK's rise. CLK's high half
* must hold the gap, the R slot, a second gap and phase 1, its low half only a gap and phase 2:
* the delay moves about 5 ns from phase 2's spare (F >= 175 ns) to phase 1 at ss_cold. ckb drives
* Q1E's NOR3: NMOS 2 x 2 um, PMOS 2 x 6 um in series, ckd's next to the output. ----
XRck CLK ckd VSS rppd w=0.5u l=80u
XCck ckd VSS cap_cmim w=10u l=10u
XMckn1 ckb CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMckn2 ckb ckd VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMckp1 cka CLK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=2
XMckp2 ckb ckd cka VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=2
XIen enb EN VDD VSS sg13g2_inv_1

* ---- early phases: Q1E = CLK.c2.EN = nor3(ckb, c2n, enb), Q2E = !CLK.c1.EN = nor3(CLK, c1n, enb).
* Each drives its line (12 / 24 um NMOS and about 100 fF of wire), its d_e RC and two gates: NMOS
* 2 um (the falling edge, the one that cuts the switch first), PMOS 3 x 9 um in series with the
* gap's input next to the output (it starts the rise).
XMq1en1 Q1E ckb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq1en2 Q1E c2n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq1en3 Q1E enb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq1ep1 q1ea ckb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=3
XMq1ep2 q1eb enb q1ea VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=3
XMq1ep3 Q1E c2n q1eb VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=3
XMq2en1 Q2E CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq2en2 Q2E c1n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq2en3 Q2E enb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq2ep1 q2ea CLK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=3
XMq2ep2 q2eb enb q2ea VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=3
XMq2ep3 Q2E c1n q2eb VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=3

* ---- late phases: Q1 = Q1E or rd1, rd1 being Q1E through 6.5 kohm x 75 fF (d_e): Q1 rises with
* Q1E and falls d_e after it, so the gaps carry no d_e. Q1B = nor2(Q1E, rd1): the line (12 um
* PMOS, 100 fF) plus Q1's inverter, G1, RE and the DAC gates; NMOS 2 x 3 um, PMOS 2 x 9 um in
* series with rd1's next to the output (it starts the rise). Q2B likewise. ----
XRd1 Q1E rd1 VSS rppd w=0.5u l=12.5u
XCd1 rd1 VSS cap_cmim w=7.07u l=7.07u
XMq1bn1 Q1B Q1E VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq1bn2 Q1B rd1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq1bp1 q1ba Q1E VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u m=2
XMq1bp2 Q1B rd1 q1ba VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u m=2
* Q1: the line (6 um NMOS, 100 fF) plus RB's gate (about 50 fF): x4
XDq1 Q1 Q1B VDD VSS sg13g2_inv_4
XRd2 Q2E rd2 VSS rppd w=0.5u l=12.5u
XCd2 rd2 VSS cap_cmim w=7.07u l=7.07u
XMq2bn1 Q2B Q2E VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq2bn2 Q2B rd2 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq2bp1 q2ba Q2E VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u m=2
XMq2bp2 Q2B rd2 q2ba VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u m=2
* Q2: the line (the CMFB and int2 switches, comp's clock, 100 fF) plus F1B and F2B's gates: x8
XDq2 Q2 Q2B VDD VSS sg13g2_inv_8

* ---- gaps: each an RC (29 kohm x 150 fF; 39 kohm for R's) from the last lines of the phase that
* must be off, for 3 ns at the fastest corner (clk_order) ----
* phase 2 may start once Q1, S1 and S2 are low: lo1 = nor3, rc1 rises, c1n falls
XNlo1 lo1 Q1 S1 S2 VDD VSS sg13g2_nor3_1
XR1 lo1 rc1 VSS rppd w=0.5u l=55u
XC1 rc1 VSS cap_cmim w=10u l=10u
XIc1 c1n rc1 VDD VSS sg13g2_inv_2
* phase 1 may start once Q2, F1 and F2 are low
XNlo2 lo2 Q2 F1 F2 VDD VSS sg13g2_nor3_1
XR2 lo2 rc2 VSS rppd w=0.5u l=55u
XC2 rc2 VSS cap_cmim w=10u l=10u
XIc2 c2n rc2 VDD VSS sg13g2_inv_2
* G1 may start once the R slot is over: RB high (R and V* follow it by one gate)
XR3 RB rc3 VSS rppd w=0.5u l=75u
XC3 rc3 VSS cap_cmim w=10u l=10u
XIc3 c3n rc3 VDD VSS sg13g2_inv_2

* ---- R slot: rppd-cmim from Q1's rise. The capacitor discharges from VDD into Q1B and t40 trips
* on the way down; the PMOS refills it to VDD while Q1 is low, so every slot starts from the same
* level. 133 kohm x 385 fF: sized for 28 ns at its fastest corner (clk_order). ----
XR40 Q1B rc40 VSS rppd w=0.5u l=255u
XC40 rc40 VSS cap_cmim w=16.0u l=16.0u
XMr40 rc40 Q1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* t40 rises at the trip. The capacitor's slope there is slow (about 20 mV/ns), so two small
* inverters give the gain before the x4 that drives RE's gates (about 30 um) and the d_e RC
XIt40a t40a rc40 VDD VSS sg13g2_inv_1
XIt40b t40b t40a VDD VSS sg13g2_inv_1
XIt40 t40 t40b VDD VSS sg13g2_inv_4
* RE = Q1.!t40 = nor2(Q1B, t40): 96 um NMOS and 60 fF; NMOS 2 x 8 um, PMOS 2 x 24 um in series
XMren1 RE Q1B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XMren2 RE t40 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XMrep1 rea t40 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3
XMrep2 RE Q1B rea VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3
* R falls d_e after RE: t40 delayed by the same RC as the phases, inverted (t40dn low after it)
XRx t40 rx VSS rppd w=0.5u l=12.5u
XCx rx VSS cap_cmim w=7.07u l=7.07u
* t40dn drives RB's gates (40 um) and G1's (10 um): x4
XIt40x t40dn rx VDD VSS sg13g2_inv_4
* RB = nand2(Q1, t40dn): 336 um PMOS, 60 fF, R's inverter and the V* and toggle gates.
* NMOS 2 x 24 um in series (as an x16 inverter's 12 um), PMOS 2 x 16 um.
XMrbn1 RB Q1 rbm VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMrbn2 rbm t40dn VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMrbp1 RB Q1 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XMrbp2 RB t40dn VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
* R: 168 um NMOS, ota_g2's RS, 60 fF: x16
XDr R RB VDD VSS sg13g2_inv_16

* ---- G1 = Q1.!t40dn.!c3n = nor3(Q1B, t40dn, c3n): internal, drives S1B's and S2B's gates (about
* 100 fF) and G1E's NAND. t40dn blocks the gap RC's stale level at the start of the slot.
* NMOS 3 x 2 um; PMOS 3 x 8 um in series, the gap's input next to the output. ----
XMg1n1 G1 Q1B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg1n2 G1 t40dn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg1n3 G1 c3n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg1p1 g1a Q1B VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XMg1p2 g1b t40dn g1a VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XMg1p3 G1 c3n g1b VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
* G1E = Q1E.G1 (falls with Q1E, d_e before G1): T1 = V1 or G1E, T2 = V2 or G1E (48 um NMOS each)
XNg1e g1en Q1E G1 VDD VSS sg13g2_nand2_1
XDt1 T1 V1B g1en VDD VSS sg13g2_nand2_2
XDt2 T2 V2B g1en VDD VSS sg13g2_nand2_2

* ---- A/B toggle: C2MOS master (open while R low) and slave (open while R high) ----
* X = 1 in cycle B, XA = not X = 1 in cycle A; EN low: XA = 1, and the slave keeper (open,
* since R is low) drives X = 0. The slave drives four wide NAND gates (about 200 fF): 1 / 1.5 um,
* so X settles within a few ns of R's rise.
* master clocked inverter, input X, output mb
XMm1p mp1 X VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMm2p mb R mp1 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMm2n mb RB mn1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm1n mn1 X VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIm m mb VDD VSS sg13g2_inv_1
* slave clocked inverter, input m, output X, open while R high
XMs1p sp1 m VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMs2p X RB sp1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMs2n X R sn1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1n sn1 m VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* slave keeper: XA = nand(X, EN); clocked inverter XA -> X open while R low
XNs XA X EN VDD VSS sg13g2_nand2_2
XMt1p tp1 XA VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMt2p X R tp1 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMt2n X RB tn1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1n tn1 XA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- gain-stage lines: S1 = G1.A, S2 = G1.B, F1 = Q2.A, F2 = Q2.B. Each complement is a NAND2 of
* the phase and the A/B state (NMOS 2 x 24 um in series, PMOS 2 x 16 um: an x16 inverter's drive
* into 800-948 um of PMOS gate), each true line an x16 inverter from it (448-474 um NMOS). ----
XMs1bn1 S1B G1 s1bm VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMs1bn2 s1bm XA VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMs1bp1 S1B G1 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XMs1bp2 S1B XA VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XDs1 S1 S1B VDD VSS sg13g2_inv_16
XMs2bn1 S2B G1 s2bm VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMs2bn2 s2bm X VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMs2bp1 S2B G1 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XMs2bp2 S2B X VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XDs2 S2 S2B VDD VSS sg13g2_inv_16
XMf1bn1 F1B Q2 f1bm VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMf1bn2 f1bm XA VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMf1bp1 F1B Q2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XMf1bp2 F1B XA VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XDf1 F1 F1B VDD VSS sg13g2_inv_16
XMf2bn1 F2B Q2 f2bm VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMf2bn2 f2bm X VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
XMf2bp1 F2B Q2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XMf2bp2 F2B X VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XDf2 F2 F2B VDD VSS sg13g2_inv_16
* V1 = R or F2, V2 = R or F1, from the complements (two bootstrapped cells a line, about 5 um of
* gate on V*, 4 um on V*B); V*B from V*
XDv1 V1 RB F2B VDD VSS sg13g2_nand2_2
XDv2 V2 RB F1B VDD VSS sg13g2_nand2_2
XDv1b V1B V1 VDD VSS sg13g2_inv_2
XDv2b V2B V2 VDD VSS sg13g2_inv_2

* ---- DAC gating: DP = Q1.D.!DB = nor3(Q1B, DB, !D), DN = Q1.DB.!D = nor3(Q1B, D, !DB). The NOR3
* drives the complement through an inv_8 and the true line follows through an inv_4 (the true line
* last to turn off, as the TG pairs above): int2's VR8 TGs (12 fingers) and int1's DAC devices, widened
* for the path rule, put 78 um NMOS on DP/DN and 156 um PMOS on DPB/DNB, on which the NOR3 itself
* gave a 2.0 ns edge at ss_cold (clk_order) ----
XId dinv D VDD VSS sg13g2_inv_1
XIdb dbinv DB VDD VSS sg13g2_inv_1
XDdp dpx Q1B DB dinv VDD VSS sg13g2_nor3_2
XDdn dnx Q1B D dbinv VDD VSS sg13g2_nor3_2
XDdpb DPB dpx VDD VSS sg13g2_inv_8
XDdnb DNB dnx VDD VSS sg13g2_inv_8
XDdpt DP DPB VDD VSS sg13g2_inv_4
XDdnt DN DNB VDD VSS sg13g2_inv_4
.ends clkgen
