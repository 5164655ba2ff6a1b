stab_g2: ota_g2 and cmfb_g2 loop gains in the gain stage's phase-2 and phase-1 networks, with gain2's switches
* Each phase's network is built as cells/gain2.sp builds it (design review N5): the four 6 pF
* capacitors (gain2_caps, four 1.5 pF units each), every switch device of gain2 with its size
* (the switch leaves gain2_tg13 ... gain2_ns1, the bootstrapped VCM switches sw_boot), the RST
* devices and the outputs' wire-load estimate, the ON switches conducting and the OFF ones present with their junction and overlap
* capacitance. The outputs carry int1's input network as cells/int1.sp builds it (Cs1 2 pF, its
* sampling TGs straight and crossed, the top switches to VICM and to int1's ground, the DAC devices),
* and the inputs gain_ab's source (500 ohm a side from VCM, 0.5 pF of pin capacitance).
* Four copies of the stage (subcircuit stab_g2_net), each frozen in one slot:
*   XA2 amplify phase of cycle A (F1, V2, T2, Q2, Q2E on: pair 1 flipped, tops crossed, pair 2's
*       bottoms to VCM through their bootstrapped switches; int1 samples U straight),
*   XB2 amplify phase of cycle B (F2, V1, T1: pair 2 flipped; int1 samples U crossed),
*   XA1 phase 1 of cycle A (S1, T1, T2, Q1, Q1E on: pair 1 samples VIN, pair 2's bottoms in feedback;
*       int1's Cs1 on VREF by the DAC, D = +1),
*   XB1 phase 1 of cycle B (S2: pair 2 samples VIN crossed, pair 1 in feedback).
* The pairs are the same devices, so A and B should agree; each printed phase margin is the lesser of
* the two cycles, and the other figures are cycle A's (cycle B's margins are printed too).
* Phase lines are ideal DC levels (the clkgen drivers: every line drives both sides of a pair, so its
* impedance enters only the common-mode loop, through overlap capacitance).
* Copy 3 is the OTA alone as in benches/swing.sp (inputs at VICM, differential output held by a DC
* servo, output common mode at VCM): its small-signal gain at 1 kHz with the outputs at +0.27 and
* -0.27 V per side (Vod = +-0.54 V) gives a0_027_db, the lesser of the two; a0_db is the gain at the
* common mode in the amplify network.
* IB and VICM come from bench sources at bias's band (the clock and bias contract, as gain_ab): each
* copy's IB a sink at the band's low end (rows ib_g2_* on bias_start), VICM at its band's high end
* (rows vicm_level_*) through the contract's 2 kohm and 20 pF. The low end gives the slowest loops
* and the least margins (a scratch run at the high end read higher margins at all three corners,
* docs/design-notes.md), so the contract's minimums (rows fc_g2_*) are read here. No bias block is
* in the deck, so the drawn core's configuration runs it on drawn leaves alone.
* Each loop is cut by Tian's double injection: a 0 V series source and a 0 A shunt source at the OTA
* inputs (differential) and at CMC (common mode), so the cut keeps every DC path and both sides'
* loading. T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i(probe)/(1 - i(probe)).
* DC levels (bench instruments, open above 1 kHz; resonances under 100 Hz, below the sweep): the
* virtual grounds to VICM (the reset level) and CMC to the switched-capacitor CMFB's steady state,
* V(VBCM) + Vocm - V(VCM), through 1 MH. A bootstrapped switch's boosted gate has no DC level in an
* operating point (its boot capacitor is charged only in a transient), so each sw_boot gate G gets
* its level through 1 MH: V(A) + kboot*VDD when its line is high, 0 V (XMD holds it on CBOT, XMG CBOT
* on VSS) when low. kboot is the settled G - A over VDD of sw_boot as gain2 uses it (ws 18u, cbw
* 6.5u, cpw 3.8u, A at VCM), sw_ron's boot_g_minus_a_v (`signoff sim ... sw_ron`, 2026-12-26,
* schematic): 0.673 at ss_cold (G - A 0.727 V), 0.629 at tt (0.755 V), 0.573 at ff_hot (0.757 V);
* chosen by VDD below.
* gain2's leaves, each as drawn (layout/gain2_core.py): in signoff/argent_delta_core.toml each is
* replaced by its extraction, so there the loops run on the drawn OTA, CMFB, capacitor array,
* boosters and switches (not on gain2's own wiring between them: the loop is cut inside gain2)
.include $ROOT/cells/gain2_caps.sp
.include $ROOT/cells/sw_boot.sp
.include $ROOT/cells/gain2_tg13.sp
.include $ROOT/cells/gain2_tg43.sp
.include $ROOT/cells/gain2_tg37.sp
.include $ROOT/cells/gain2_tg21.sp
.include $ROOT/cells/gain2_tg1.sp
.include $ROOT/cells/gain2_ns24.sp
.include $ROOT/cells/gain2_ns48.sp
.include $ROOT/cells/gain2_ns1.sp
.include $ROOT/cells/int1.sp

.param va=1 ia=0
.param kboot={vdd < 1.14 ? 0.673 : (vdd < 1.26 ? 0.629 : 0.573)}

* One gain stage frozen in one slot. Line levels ls1 ... ldp are 0 or 1; every line and complement has
* its own source. Names as cells/gain2.sp: G2A = OTA INP (closes through OUTN), G2B = INN.
* XP, XN, CX: OTA side of the cut; YP (G2A), YN (G2B), CY: network side.
.subckt stab_g2_net VDD VSS VCM VICM VINP VINN VREFP VREFN IB PD
+ ls1=0 ls2=0 lf1=0 lf2=0 lv1=0 lv2=0 lt1=0 lt2=0 lp1=0 lp2=0 ldp=0
* phase lines (R, RE, RB and RST are low in both phases; Q2E and Q1E as Q2 and Q1)
VLS1 S1 VSS {ls1*vdd}
VLS1B S1B VSS {(1-ls1)*vdd}
VLS2 S2 VSS {ls2*vdd}
VLS2B S2B VSS {(1-ls2)*vdd}
VLF1 F1 VSS {lf1*vdd}
VLF1B F1B VSS {(1-lf1)*vdd}
VLF2 F2 VSS {lf2*vdd}
VLF2B F2B VSS {(1-lf2)*vdd}
VLV1 V1 VSS {lv1*vdd}
VLV1B V1B VSS {(1-lv1)*vdd}
VLV2 V2 VSS {lv2*vdd}
VLV2B V2B VSS {(1-lv2)*vdd}
VLT1 T1 VSS {lt1*vdd}
VLT2 T2 VSS {lt2*vdd}
VLRE RE VSS 0
VLR R VSS 0
VLRB RB VSS {vdd}
VLRST RST VSS 0
VLRSTB RSTB VSS {vdd}
VLP1 P1 VSS {lp1*vdd}
VLP1B P1B VSS {(1-lp1)*vdd}
VLP2 P2 VSS {lp2*vdd}
VLP2B P2B VSS {(1-lp2)*vdd}
VLDP DP VSS {ldp*vdd}
VLDPB DPB VSS {(1-ldp)*vdd}
VLDN DN VSS 0
VLDNB DNB VSS {vdd}

* OTA (supply through a 0 V meter: iota_ua; RS on the R line, low) and CMFB (VBCM is the OTA's IB
* net, as in gain2)
VMA VDD VDA 0
XOTA VDA VSS XP XN OP ON CX IB PD R ota_g2
XCM VDD VSS OP ON CY VCM IB PD P1 P1B P2 P2B cmfb_g2
* the cuts
VIP XP YP dc 0 ac {va/2}
IIP VSS XP dc 0 ac {ia/2}
VIN XN YN dc 0 ac {va/2} 180
IIN VSS XN dc 0 ac {ia/2} 180
VIC CX CY dc 0 ac {va}
IIC VSS CX dc 0 ac {ia}

* gain2's capacitors as gain2 takes them: the drawn array's cell (cells/gain2_caps.sp)
XCAPS T1A B1A T1B B1B T2A B2A T2B B2B gain2_caps
* gain2's switches, as cells/gain2.sp (YP = G2A, YN = G2B, OP = OUTP, ON = OUTN)
XS1A_IN B1A VINP S1 S1B VDD VSS gain2_tg13
XS1A_FB B1A ON S2 S2B VDD VSS gain2_tg43
XS1A_FL B1A OP F1 F1B VDD VSS gain2_tg37
XS1A_CM VCM B1A V1 V1B VDD VSS sw_boot
XT1A_OW T1A YP T1 VSS gain2_ns24
XT1A_X T1A YN F1 VSS gain2_ns24
XS1B_IN B1B VINN S1 S1B VDD VSS gain2_tg13
XS1B_FB B1B OP S2 S2B VDD VSS gain2_tg43
XS1B_FL B1B ON F1 F1B VDD VSS gain2_tg37
XS1B_CM VCM B1B V1 V1B VDD VSS sw_boot
XT1B_OW T1B YN T1 VSS gain2_ns24
XT1B_X T1B YP F1 VSS gain2_ns24
XS2A_IN B2A VINN S2 S2B VDD VSS gain2_tg13
XS2A_FB B2A ON S1 S1B VDD VSS gain2_tg43
XS2A_FL B2A OP F2 F2B VDD VSS gain2_tg37
XS2A_CM VCM B2A V2 V2B VDD VSS sw_boot
XT2A_OW T2A YP T2 VSS gain2_ns24
XT2A_X T2A YN F2 VSS gain2_ns24
XS2B_IN B2B VINP S2 S2B VDD VSS gain2_tg13
XS2B_FB B2B OP S1 S1B VDD VSS gain2_tg43
XS2B_FL B2B ON F2 F2B VDD VSS gain2_tg37
XS2B_CM VCM B2B V2 V2B VDD VSS sw_boot
XT2B_OW T2B YN T2 VSS gain2_ns24
XT2B_X T2B YP F2 VSS gain2_ns24
XRE_A YP VICM RE VSS gain2_ns48
XRE_B YN VICM RE VSS gain2_ns48
XR_P OP VCM R RB VDD VSS gain2_tg21
XR_N ON VCM R RB VDD VSS gain2_tg21
XRST_A YP VICM RST VSS gain2_ns1
XRST_B YN VICM RST VSS gain2_ns1
XRST_P OP VCM RST RSTB VDD VSS gain2_tg1
XRST_N ON VCM RST RSTB VDD VSS gain2_tg1
* gain2's estimated wire loads (the outputs' 35 fF to int1; the grounds have none, as in gain2.sp)
XWO_P OP VSS cap_cmim w=4.83u l=4.83u
XWO_N ON VSS cap_cmim w=4.83u l=4.83u
* boosted gates' DC levels (the gate node G of each sw_boot instance)
EBG1A BG1A VSS vol='{lv1}*(V(VCM) + {kboot}*V(VDD))'
LBG1A BG1A XS1A_CM.G 1e6
EBG1B BG1B VSS vol='{lv1}*(V(VCM) + {kboot}*V(VDD))'
LBG1B BG1B XS1B_CM.G 1e6
EBG2A BG2A VSS vol='{lv2}*(V(VCM) + {kboot}*V(VDD))'
LBG2A BG2A XS2A_CM.G 1e6
EBG2B BG2B VSS vol='{lv2}*(V(VCM) + {kboot}*V(VDD))'
LBG2B BG2B XS2B_CM.G 1e6

* int1's input network on U, as cells/int1.sp (cycle A samples straight on F1, cycle B crossed
* on F2; Q2E = P2, Q1E = P1); int1's virtual grounds VG1P/N stand at VICM (ota_i1 holds them)
XCSP TSP BSP cap_cmim w=36.5u l=36.5u
XCSN TSN BSN cap_cmim w=36.5u l=36.5u
XSU_PA BSP OP F1 F1B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NA BSN ON F1 F1B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_PB BSP ON F2 F2B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NB BSN OP F2 F2B VDD VSS int1_tg wn=4u wp=8u m=13
XST_P TSP VICM P2 VSS int1_ns wn=10u
XST_N TSN VICM P2 VSS int1_ns wn=10u
XDP_P BSP VREFP DPB VDD int1_ps wp=12u
XDP_N BSN VREFN DP VSS int1_ns wn=6u
XDN_P BSP VREFN DN VSS int1_ns wn=6u
XDN_N BSN VREFP DNB VDD int1_ps wp=12u
XIT_P TSP VICM P1 VSS int1_ns wn=8u
XIT_N TSN VICM P1 VSS int1_ns wn=8u

* DC paths (see the header)
LDP YP VICM 1e6
LDN YN VICM 1e6
ESV SV VSS vol='V(IB) + (V(OP)+V(ON))/2 - V(VCM)'
LSV SV CY 1e6
.ends stab_g2_net

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 1k
VVCM VCMS 0 {vdd/2}
RVCM VCMS VCM 100
* references for int1's DAC devices (100 ohm, 50 pF, as stab_i1)
VRPS VRPS 0 {vdd/2 + vref/2}
RRP VRPS VREFP 100
CRP VREFP 0 50p
VRNS VRNS 0 {vdd/2 - vref/2}
RRN VRNS VREFN 100
CRN VREFN 0 50p
* input source as gain_ab: from VCM through 500 ohm a side, 0.5 pF of pin capacitance
RINP VCM VINP 500
RINN VCM VINN 500
CINP VINP 0 0.5p
CINN VINN 0 0.5p

* bias's band at the corner, told by {vdd} as gain_ab does (rows ib_g2_* min, vicm_level_* max):
* tt 10.2 uA / 0.40 V, ss_cold 6.0 uA / 0.37 V, ff_hot 15.5 uA / 0.43 V
.param ibg2={vdd < 1.14 ? 6.0u : (vdd > 1.26 ? 15.5u : 10.2u)}
.param vicml={vdd < 1.14 ? 0.37 : (vdd > 1.26 ? 0.43 : 0.40)}
VICMS vicmsrc 0 {vicml}
RICM vicmsrc VICM 2k
CICM VICM 0 20p
* one sink an OTA: the four loop copies and copy 3
IA2 IBA2 0 {ibg2}
IB2 IBB2 0 {ibg2}
IA1 IBA1 0 {ibg2}
IB1 IBB1 0 {ibg2}
IC3 IBC3 0 {ibg2}
* Every OTA's outputs start at mid-rail: with ideal sinks the operating point also has a solution
* with the outputs at the rail (ss_cold at the band's high end, scratch), and copy 3's servo did not
* converge at tt on the schematic and at ss_cold on the extracted leaves without a start
.nodeset v(xa2.op)={vdd/2} v(xa2.on)={vdd/2} v(xb2.op)={vdd/2} v(xb2.on)={vdd/2}
.nodeset v(xa1.op)={vdd/2} v(xa1.on)={vdd/2} v(xb1.op)={vdd/2} v(xb1.on)={vdd/2}
.nodeset v(op3)={vdd/2} v(on3)={vdd/2}

XA2 VDD 0 VCM VICM VINP VINN VREFP VREFN IBA2 PD stab_g2_net lf1=1 lv2=1 lt2=1 lp2=1
XB2 VDD 0 VCM VICM VINP VINN VREFP VREFN IBB2 PD stab_g2_net lf2=1 lv1=1 lt1=1 lp2=1
XA1 VDD 0 VCM VICM VINP VINN VREFP VREFN IBA1 PD stab_g2_net ls1=1 lt1=1 lt2=1 lp1=1 ldp=1
XB1 VDD 0 VCM VICM VINP VINN VREFP VREFN IBB1 PD stab_g2_net ls2=1 lt1=1 lt2=1 lp1=1 ldp=1

* ---- copy 3: open loop, outputs held at +-0.27 V per side by a DC servo (as in benches/swing.sp) ----
* Servos (bench instruments, open above 1 Hz): Vid = 10 (Vt - Vod) through 1e12 H, the AC drive
* through 1 F; CMC = V(IB) + 10 (Vocm - VCM) within the rails through 1e12 H. Vid is not clipped: with
* the stage's networks in this deck, the operating point at Vt = +-0.54 V ended on the clip (zero slope
* there) at ss_cold and a0_027_db read -100; unclipped it converges (scratch, ss_cold, 2026-12-24).
VT3 VTN3 0 dc 0
XA3 VDD 0 XP3 XN3 OP3 ON3 CX3 IBC3 PD 0 ota_g2
ESV3 SV3 0 vol='10*(V(VTN3) - (V(OP3) - V(ON3)))'
EIP3 IP3 0 vol='V(VICM) + V(SV3)/2'
EIN3 IN3 0 vol='V(VICM) - V(SV3)/2'
LIP3 IP3 XP3 1e12
LIN3 IN3 XN3 1e12
CIP3 XP3 ACP3 1
CIN3 XN3 ACN3 1
VACP3 ACP3 0 dc 0 ac 0
VACN3 ACN3 0 dc 0 ac 0
ECM3 CS3 0 vol='min(max(V(IBC3) + 10*((V(OP3) + V(ON3))/2 - V(VCM)), 0), V(VDD))'
LCM3 CS3 CX3 1e12

.control
set num_threads=1
op
let vicm_v = v(vicm)
let vocm2 = (v(xa2.op)+v(xa2.on))/2
let vocm1 = (v(xa1.op)+v(xa1.on))/2
let ib_v = v(iba2)
let iota_ua = v.xa2.vma#branch*1e6
let vgboot_v = v(xa2.xs2a_cm.g) - v(vcm)
echo "vicm_v = $&vicm_v"
echo "vocm2_v = $&vocm2"
echo "vocm1_v = $&vocm1"
echo "vib_v = $&ib_v"
echo "iota_ua = $&iota_ua"
echo "vgboot_v = $&vgboot_v"
* run 1: series voltage injection (va = 1), differential at the inputs and common mode at CMC
ac dec 40 1k 1g
* run 2: shunt current injection (alter, not alterparam and reset: a cold operating point of this
* deck lost copy 3's servo at ss_cold, a warm one keeps it)
foreach c xa2 xb2 xa1 xb1
  alter v.{$c}.vip acmag=0
  alter v.{$c}.vin acmag=0
  alter v.{$c}.vic acmag=0
  alter i.{$c}.iip acmag=0.5
  alter i.{$c}.iin acmag=0.5
  alter i.{$c}.iic acmag=1
end
ac dec 40 1k 1g
* loop gains of one copy: differential (d) and common mode (c)
define tvdm(vyp, vyn, vxp, vxn) -(vyp - vyn)/(vxp - vxn)
define tmid(tv, ti) (tv*ti - 1)/(tv + ti + 2)
let id = ac2.i(v.xa2.vip) - ac2.i(v.xa2.vin)
let td2 = tmid(tvdm(ac1.v(xa2.yp), ac1.v(xa2.yn), ac1.v(xa2.xp), ac1.v(xa2.xn)), id/(1 - id))
let ic = ac2.i(v.xa2.vic)
let tc2 = tmid(-ac1.v(xa2.cy)/ac1.v(xa2.cx), ic/(1 - ic))
let id = ac2.i(v.xb2.vip) - ac2.i(v.xb2.vin)
let td2b = tmid(tvdm(ac1.v(xb2.yp), ac1.v(xb2.yn), ac1.v(xb2.xp), ac1.v(xb2.xn)), id/(1 - id))
let ic = ac2.i(v.xb2.vic)
let tc2b = tmid(-ac1.v(xb2.cy)/ac1.v(xb2.cx), ic/(1 - ic))
let id = ac2.i(v.xa1.vip) - ac2.i(v.xa1.vin)
let td1 = tmid(tvdm(ac1.v(xa1.yp), ac1.v(xa1.yn), ac1.v(xa1.xp), ac1.v(xa1.xn)), id/(1 - id))
let ic = ac2.i(v.xa1.vic)
let tc1 = tmid(-ac1.v(xa1.cy)/ac1.v(xa1.cx), ic/(1 - ic))
let id = ac2.i(v.xb1.vip) - ac2.i(v.xb1.vin)
let td1b = tmid(tvdm(ac1.v(xb1.yp), ac1.v(xb1.yn), ac1.v(xb1.xp), ac1.v(xb1.xn)), id/(1 - id))
let ic = ac2.i(v.xb1.vic)
let tc1b = tmid(-ac1.v(xb1.cy)/ac1.v(xb1.cx), ic/(1 - ic))
* OTA open-loop differential gain in the amplify network (cycle A)
let aota = (ac1.v(xa2.op)-ac1.v(xa2.on))/(ac1.v(xa2.xp)-ac1.v(xa2.xn))
let md2 = db(td2)
let pd2 = 180/pi*cph(td2)
let mc2 = db(tc2)
let pc2 = 180/pi*cph(tc2)
let md2b = db(td2b)
let pd2b = 180/pi*cph(td2b)
let mc2b = db(tc2b)
let pc2b = 180/pi*cph(tc2b)
let md1 = db(td1)
let pd1 = 180/pi*cph(td1)
let mc1 = db(tc1)
let pc1 = 180/pi*cph(tc1)
let md1b = db(td1b)
let pd1b = 180/pi*cph(td1b)
let mc1b = db(tc1b)
let pc1b = 180/pi*cph(tc1b)
let ma = db(aota)
meas ac fd2 when md2=0 fall=1
meas ac phd2 find pd2 at=fd2
meas ac fc2 when mc2=0 fall=1
meas ac phc2 find pc2 at=fc2
meas ac fd2b when md2b=0 fall=1
meas ac phd2b find pd2b at=fd2b
meas ac fc2b when mc2b=0 fall=1
meas ac phc2b find pc2b at=fc2b
meas ac fd1 when md1=0 fall=1
meas ac phd1 find pd1 at=fd1
meas ac fc1 when mc1=0 fall=1
meas ac phc1 find pc1 at=fc1
meas ac fd1b when md1b=0 fall=1
meas ac phd1b find pd1b at=fd1b
meas ac fc1b when mc1b=0 fall=1
meas ac phc1b find pc1b at=fc1b
meas ac a0 find ma at=1e3
meas ac fu when ma=0 fall=1
meas ac t0d find md2 at=1e3
meas ac t0c find mc2 at=1e3
* margins: 180 deg plus the loop's phase at crossover, folded into (-180, 180] as stab_i1 and stab_i2
* fold theirs: a loop whose phase at crossover has gone round past +180 reads a negative margin.
* Unfolded, tests/faults/fault_circuit.patch (Miller resistors on the wrong stage-1 outputs) read
* 354.4 deg and passed (tt, 2026-12-24, schematic).
define pmwrap(x) x - 360*floor((x + 180)/360)
let pm_ota_a_deg = pmwrap(180 + phd2)
let pm_ota_b_deg = pmwrap(180 + phd2b)
let pm_cmfb_a_deg = pmwrap(180 + phc2)
let pm_cmfb_b_deg = pmwrap(180 + phc2b)
let pm_ota_ph1_a_deg = pmwrap(180 + phd1)
let pm_ota_ph1_b_deg = pmwrap(180 + phd1b)
let pm_cmfb_ph1_a_deg = pmwrap(180 + phc1)
let pm_cmfb_ph1_b_deg = pmwrap(180 + phc1b)
* the printed margins: the lesser of cycles A and B
define lesser(a, b) (a + b - abs(a - b))/2
let pm_ota_deg = lesser(pm_ota_a_deg, pm_ota_b_deg)
let pm_cmfb_deg = lesser(pm_cmfb_a_deg, pm_cmfb_b_deg)
let pm_ota_ph1_deg = lesser(pm_ota_ph1_a_deg, pm_ota_ph1_b_deg)
let pm_cmfb_ph1_deg = lesser(pm_cmfb_ph1_a_deg, pm_cmfb_ph1_b_deg)
let ugf_mhz = fu/1e6
let fc_ota_mhz = fd2/1e6
let fc_cmfb_mhz = fc2/1e6
let fc_ota_ph1_mhz = fd1/1e6
let beta = 10^((t0d-a0)/20)
echo "pm_ota_deg = $&pm_ota_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
echo "pm_ota_ph1_deg = $&pm_ota_ph1_deg"
echo "pm_cmfb_ph1_deg = $&pm_cmfb_ph1_deg"
echo "pm_ota_b_deg = $&pm_ota_b_deg"
echo "pm_cmfb_b_deg = $&pm_cmfb_b_deg"
echo "pm_ota_ph1_b_deg = $&pm_ota_ph1_b_deg"
echo "pm_cmfb_ph1_b_deg = $&pm_cmfb_ph1_b_deg"
echo "a0_db = $&a0"
echo "ugf_mhz = $&ugf_mhz"
echo "fc_ota_mhz = $&fc_ota_mhz"
echo "fc_cmfb_mhz = $&fc_cmfb_mhz"
echo "fc_ota_ph1_mhz = $&fc_ota_ph1_mhz"
echo "t0_cmfb_db = $&t0c"
echo "beta = $&beta"
* copy 3: gain at +0.27 and -0.27 V per side (the loop copies' injections off)
foreach c xa2 xb2 xa1 xb1
  alter i.{$c}.iip acmag=0
  alter i.{$c}.iin acmag=0
  alter i.{$c}.iic acmag=0
end
alter VACP3 acmag=0.5
alter VACN3 acmag=-0.5
alter VT3 dc = 0.54
op
let okp = abs(v(op3) - v(on3) - 0.54) lt 2m
set okp_v = $&okp
ac lin 1 1k 1k
let g3p = db(mag((v(op3) - v(on3))/(v(xp3) - v(xn3))))*$okp_v - 100*(1 - $okp_v)
set g27p = $&g3p
alter VT3 dc = -0.54
op
let okn = abs(v(op3) - v(on3) + 0.54) lt 2m
set okn_v = $&okn
ac lin 1 1k 1k
let g3n = db(mag((v(op3) - v(on3))/(v(xp3) - v(xn3))))*$okn_v - 100*(1 - $okn_v)
set g27n = $&g3n
let a0_027_db = lesser($g27p, $g27n)
echo "a0_027_db = $&a0_027_db"
echo "a0_027_pos_db = $g27p"
echo "a0_027_neg_db = $g27n"
.endc
.end
