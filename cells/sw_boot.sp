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
* Order (Abo and Gray's: "A 1.5-V, 10-bit, 14.3-MS/s CMOS pipeline analog-to-digital converter",
* IEEE JSSC, 1999), with every internal node moved by the clock's edge or by a capacitor on it,
* not by a few-fF node that one device swings (design review R9):
*  - Open (CK low): XMG grounds CBOT, XMC (gate G at 0) charges CT to VDD, XMPU holds P at VDD so
*    XMT is off, XMD holds G at CBOT = 0 V.
*  - Closing: CKB's fall pulls P down through XCP (P follows CKB, not a device's current), XMT
*    joins CT to G, and G rises while XMG still holds CBOT; XMB, gated by G, lifts CBOT to A only
*    once G is up, so CT does not go above VDD while XMC's gate is still low (XMC would hand the
*    boot charge back to VDD). XMPD, gated by G, then holds P at CBOT: G = A + k*VDD, and XMT's
*    gate-to-channel is k*VDD, not G.
*  - Opening: XMG (2u) takes CBOT down against XMB within CKB's edge; XMPD holds P at CBOT, so XMT
*    stays on and G follows CT down; XMD, long and narrow, takes G the rest of the way over the
*    edge; XMPU and XCP lift P once G is low. The discharge path is a stack of two (XMD sees
*    k*VDD, XMG sees V(A)).
*  - Between XMG's release and XMB's start CBOT is driven by neither: at closing it dips below
*    ground for a fraction of a ns, 0.135 V at most (ss_cold, far side precharged to 0.1 V; a
*    scratch one-cell transient), a forward bias of its junctions well under conduction.
* DC state: open, every node is driven (G = CBOT = 0, CT = P = VDD), and every bench's operating
* point has the boosters open. Closed, G and CT are joined by XMT and held from below only by XMC,
* which acts as a diode from VDD (its gate is G).
* Wells: XMC and XMT in an n-well on CT (the highest node of the cell), XMPU's on VDD.
* 8 MOS, 2 cap_cmim. ws: main switch width; cbw: boot capacitor side; cpw: P's capacitor side
* (square cap_cmim).
* As the gain stage's VCM switch (ws 18u, cbw 6.5u, cpw 3.8u), benches/sw_ron.sp, 2026-12-26,
* schematic: Ron 0.170 kohm at ss_cold (G - A 0.727 V), 0.106 tt, 0.089 ff_hot; gate at 90 % 1.60 /
* 0.80 / 0.55 ns after CK's rise; gate at most 1.523 V at ff_hot and 1.548 V at 1.32 V, -40 C;
* largest gate-to-channel voltage or |Vds| of a conducting device 61.2 / 53.9 / 41.6 mV under
* VDD + 0.1 V at ss_cold / tt / ff_hot (53.6 at 1.32 V, -40 C). In the circuit at a held 1.2 FS
* overload (overload_stress, ff_hot): 23.6 mV, XMC with G an instant below ground.
* Simulation: the gain benches' stops at node vcm on the V edges (design review R9) went with the
* earlier cell's few-fF P node, pulled down in 0.2 ns by one device, and, in a first cut of this
* order, with G falling 1 V in the last 0.3 ns of CKB's edge; with this cell the stress set of
* docs/design-notes.md stops in 0 of 6 copies at ss_cold and 0 of 6 at tt (the earlier cell: 1 of 6
* at each).
* Defaults are that use's sizes; another ws needs cbw retuned (k sets the gate's highest level).
.subckt sw_boot A B CK CKB VDD VSS ws=18u cbw=6.5u cpw=3.8u
* main switch (bulk on VSS)
XMS A G B VSS sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
* boot capacitor: bottom metal (MINUS) on the driven CBOT node, top (PLUS) on CT; 6.5u square
* (63 fF) keeps the gate at most about 1.55 V at 1.32 V (the kit's 1.6 V ratings)
XCB CT CBOT cap_cmim w={cbw} l={cbw}
* CBOT to the boot terminal while closed, gate G: CBOT rises only once G is up, so CT never goes
* above VDD while XMC can still conduct
XMB CBOT G A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CBOT to ground while open; lower device of the discharge stack. 2u: at opening it takes CBOT
* from XMB within the clock's edge
XMG CBOT CKB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* G to CBOT while open; upper device of the discharge stack. 0.5u/0.26u: G falls over most of
* CKB's edge instead of in its last 0.2 ns
XMD G CKB CBOT VSS sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CT to VDD while G is low (self-timed: off once G is boosted)
XMC CT G VDD CT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CT to G while closed; 3u so that G follows P's fall within CK's edge
XMT G P CT CT sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* P (XMT's gate): pulled down with CKB through XCP, held at VDD while open by XMPU, held at CBOT
* while G is up by XMPD. XMPU long and narrow: it only holds P, and fights XCP's pull at closing.
XMPU P CK VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XMPD 1u: at opening it holds P at CBOT against XCP's lift, so XMT stays on and G follows CT down
XMPD P G CBOT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P to CKB (PLUS on P): 3.8u square (22 fF), a few times P's own capacitance (XMT's gate and the
* junctions, an estimate), so that P follows CKB down by most of VDD
XCP P CKB cap_cmim w={cpw} l={cpw}
.ends sw_boot
