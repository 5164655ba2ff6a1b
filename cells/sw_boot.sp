* sw_boot: locally bootstrapped NMOS switch, A-B, closed while CK is high (CKB its complement).
*
* Local bootstrapping after Dessouky and Kaiser ("Very low-voltage digital-audio delta-sigma
* modulator with 88-dB dynamic range using local switch bootstrapping", IEEE JSSC, 2001): each switch
* has its own boot capacitor, charged to VDD while the switch is open and then placed between the
* switch's own terminal A and its gate, so the gate sits at V(A) + k*VDD (k = CB / (CB + gate-node
* load)). No line is shared, so no other terminal's level reaches this gate.
*
* Boot terminal: A. It must be the switch's low-impedance, fixed-level side (in this design VCM):
* the gate's highest level is V(A)max + k*VDDmax, and the discharge NMOS XMD has its drain junction
* (to the grounded p-substrate) and its gate-to-drain on that node, so that level must stay inside
* the kit's lv ratings (sg13g2_moslv_parm.lib: VDB_MAX = VGD_MAX = 1.6 V). k is sized below for
* A = VCM = 0.66 V at 1.32 V. A terminal that swings towards VDD (VIN, U, X1) would put the gate
* above 1.6 V at ff with a k that helps at ss, so those switches are transmission gates (the path
* rule, benches/sw_ron.sp, sizes them).
*
* Devices, CK low (open): XMG grounds CBOT, XMC (gate G at 0) charges CT to VDD, XMPU holds P at VDD
* so XMT is off, XMD holds G at CBOT = 0 V. CK high (closed): XMB (gate CK) takes CBOT to A, XMPD
* pulls P to CBOT, XMT joins CT to G, so G = A + k*VDD, and XMT's gate-to-channel is k*VDD, not G.
* Opening: XMPU lifts P (XMT off), XMD discharges G into CBOT and XMG takes CBOT to ground: the
* discharge path is a stack of two (XMD sees k*VDD, XMG sees V(A)).
* XMB's gate is CK, not G: with G on it, CBOT floated while CT emptied into G and dipped (about -0.45 V,
* read from XMPD's 1.54 V gate-to-channel, as P follows CBOT) at ss_cold (scratch sw_ron run, 2026-12-23).
* Wells: XMC and XMT in an n-well on CT (the highest node of the cell), XMPU's on VDD.
* 8 MOS, 1 cap_cmim. ws: main switch width; cbw: boot capacitor side (square cap_cmim).
* As the gain stage's VCM switch (ws 18u, cbw 8u, 96 fF), benches/sw_ron.sp, 2026-12-23, schematic:
* Ron 0.178 kohm at ss_cold (G - A 0.72 V), 0.094 tt, 0.074 ff_hot; gate at most 1.54 V at ff_hot
* and 1.545 V at 1.32 V, -40 C; charge left on 1 pF at opening -12.6 / -15.2 / -18.0 fC
* (ss_cold / tt / ff_hot); gate at 90 % 1.35 / 0.52 / 0.34 ns after CK's rise.
* Largest gate-to-channel voltage of a conducting device 1.179 V at ss_cold (limit VDD + 0.1 =
* 1.18 V: XMC and XMT at CK's rise, CT about 0.1 V above VDD while G is still low; the likeliest
* cause, not isolated, is CK's feedthrough through XMB), 1.356 V at ff_hot (limit 1.42 V).
* Defaults are that use's sizes; another ws needs cbw retuned (k sets the gate's highest level).
.subckt sw_boot A B CK CKB VDD VSS ws=18u cbw=8u
* main switch (bulk on VSS)
XMS A G B VSS sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
* boot capacitor: bottom metal (MINUS) on the driven CBOT node, top (PLUS) on CT
XCB CT CBOT cap_cmim w={cbw} l={cbw}
* CBOT to the boot terminal while closed
XMB CBOT CK A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CBOT to ground while open; lower device of the discharge stack
XMG CBOT CKB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* G to CBOT while open; upper device of the discharge stack
XMD G CKB CBOT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CT to VDD while G is low (self-timed: off once G is boosted)
XMC CT G VDD CT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CT to G while closed
XMT G P CT CT sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XMT's gate: VDD while open, CBOT while closed (small: it only moves XMT's gate)
XMPU P CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD P CK CBOT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sw_boot
