stab_i1: first-integrator OTA and CMFB, differential and common-mode loop gain in both phases
* ota_i1 + cmfb_i1 in int1's networks, with int1's own switch devices (int1_tg, int1_ns) and wire
* loads; X1 also carries int2's input network (Cs2 1 pF to VICM in phase 2, its switches open in
* phase 1). Two copies: XPH1 frozen in phase 1 (integrate: Q1, Q1E and the DAC switch DP on; Cs1
* between VREF and the virtual ground, beta ~0.93), XPH2 in phase 2 (hold: Cs1 away sampling U,
* Cf1 alone, beta ~1, load int2's Cs2).
* Loop gain by Middlebrook's double injection, exact at any impedance: a series voltage probe and a
* shunt current probe at the break, T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y), Ti = i(x)/i(y),
* x the network side, y the OTA side. Differential loop broken at both OTA inputs (antisymmetric
* injection), common-mode loop at CMC (CMFB side to OTA gate).
* DC paths (open above 1 Hz): 1e12 H from each output to the opposite ground through a VCM - VICM
* shift (unity DC feedback, grounds at VICM), and 1e15 H from a common-mode servo to CMC (the
* capacitive CMFB sets no DC level; the servo, held within the rails, puts the outputs' common mode
* at VCM).
* Prints pm_ota_deg, pm_cmfb_deg (phase 1, the locked rows), pm_ota_ph2_deg, pm_cmfb_ph2_deg,
* a0_db (OTA differential gain at 10 Hz in its phase-1 network), ugf_mhz (phase-1 differential loop).
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp

.param vcm={vdd/2} vicm=0.3 va=1 ia=0

.subckt stab_i1_loop VDD VSS VCM VICM VREFP VREFN UP UN IB Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB
+ RST RSTB
XOTA VDD VSS INP INN XP XN CMCO IB PD ota_i1
XCM VDD VSS XP XN CMCF VCM IB PD Q1 Q1B Q2 Q2B cmfb_i1
VPD PD VSS 0
* int1's network (as cells/int1.sp)
XCSP TSP BSP cap_cmim w=36.5u l=36.5u
XCSN TSN BSN cap_cmim w=36.5u l=36.5u
XCFP VG1N XP cap_cmim w=146u l=146u
XCFN VG1P XN cap_cmim w=146u l=146u
* sampling TGs as cells/int1.sp: straight pair on Q2 (cycle A's F1), crossed pair open (F2 low)
XSU_PA BSP UP Q2 Q2B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NA BSN UN Q2 Q2B VDD VSS int1_tg wn=4u wp=8u m=13
XSU_PB BSP UN VSS VDD VDD VSS int1_tg wn=4u wp=8u m=13
XSU_NB BSN UP VSS VDD VDD VSS int1_tg wn=4u wp=8u m=13
XST_P TSP VICM Q2E VSS int1_ns wn=10u
XST_N TSN VICM Q2E VSS int1_ns wn=10u
XDP_P BSP VREFP DPB VDD int1_ps wp=12u
XDP_N BSN VREFN DP VSS int1_ns wn=6u
XDN_P BSP VREFN DN VSS int1_ns wn=6u
XDN_N BSN VREFP DNB VDD int1_ps wp=12u
XIT_P TSP VG1N Q1E VSS int1_ns wn=8u
XIT_N TSN VG1P Q1E VSS int1_ns wn=8u
XRST_GP VG1P VICM RST VSS int1_ns wn=1u
XRST_GN VG1N VICM RST VSS int1_ns wn=1u
XRST_P XP VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u
XRST_N XN VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u
XWG_P VG1P VSS cap_cmim w=3.16u l=3.16u
XWG_N VG1N VSS cap_cmim w=3.16u l=3.16u
XWO_P XP VSS cap_cmim w=4.47u l=4.47u
XWO_N XN VSS cap_cmim w=4.47u l=4.47u
* int2's input network on X1 (as cells/int2.sp): sampling switch, Cs2, top switch to VICM
XSX_P BS2P XP Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XSX_N BS2N XN Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XCS2P TS2P BS2P cap_cmim w=25.8u l=25.8u
XCS2N TS2N BS2N cap_cmim w=25.8u l=25.8u
XST2_P TS2P VICM Q2E VSS int2_ns wn=6u
XST2_N TS2N VICM Q2E VSS int2_ns wn=6u
XIT2_P TS2P VG2N Q1E VSS int2_ns wn=6u
XIT2_N TS2N VG2P Q1E VSS int2_ns wn=6u
* int2's virtual grounds held at VICM through the source resistance of its OTA's input (stand-in)
RVG2P VG2P VICM 10k
RVG2N VG2N VICM 10k
* differential probes: x = network ground, y = OTA input
VXP NXP VG1P 0
VZP NYP NXP dc 0 ac {va/2}
VYP NYP INP 0
IZP 0 NXP dc 0 ac {ia/2}
VXN NXN VG1N 0
VZN NYN NXN dc 0 ac {va/2} 180
VYN NYN INN 0
IZN 0 NXN dc 0 ac {ia/2} 180
* common-mode probe: x = CMFB's CMC, y = OTA's CMC
VXC NXC CMCF 0
VZC NYC NXC dc 0 ac {va}
VYC NYC CMCO 0
IZC 0 NXC dc 0 ac {ia}
* DC paths
VSHP XN SHP {vcm - vicm}
LDCP SHP VG1P 1e12
VSHN XP SHN {vcm - vicm}
LDCN SHN VG1N 1e12
ESRV SRV VSS vol='min(max(v(IB) + 10*((v(XP) + v(XN))/2 - v(VCM)), v(VSS)), v(VDD))'
LSRV SRV NXC 1e15
.ends stab_i1_loop

VDDS vdd 0 {vdd}
VCMS vcms 0 {vcm}
RCM vcms vcm 100
CCM vcm 0 50p
VICMS vicms 0 {vicm}
RICM vicms vicm 100
CICM vicm 0 50p
VRPS vrps 0 {vcm + vref/2}
RRP vrps vrefp 100
CRP vrefp 0 50p
VRNS vrns 0 {vcm - vref/2}
RRN vrns vrefn 100
CRN vrefn 0 50p
* gain2's output at mid-scale (source resistance of its OTA's output)
RUP vcm up 1k
RUN vcm un 1k
* bias: one of the bias block's mirror outputs at its band's low end (the OTA's slowest; the loop
* crossovers here are the OTA loop contract's minimums, rows fc_*): the project rows ib_i1_tt,
* ib_i1_ss_cold and ib_i1_ff_hot on bias_start hold the band (their min); a fixed 10 uA put the
* crossover at ss_cold 1.5-1.8 times what the circuit's 5.2 uA gives (docs/design-notes.md)
.param ibl={vdd < 1.14 ? 5.2u : (vdd > 1.26 ? 13.8u : 9.0u)}
IB1 ib1 0 {ibl}
IB2 ib2 0 {ibl}
* frozen phases
VHI hi 0 {vdd}
VLO lo 0 0
XPH1 vdd 0 vcm vicm vrefp vrefn up un ib1 hi lo hi lo hi lo hi lo lo hi lo hi stab_i1_loop
XPH2 vdd 0 vcm vicm vrefp vrefn up un ib2 lo hi lo hi lo hi lo hi lo hi lo hi stab_i1_loop

.control
set num_threads=1
op
ac dec 40 10 10g
alterparam va=0
alterparam ia=1
reset
ac dec 40 10 10g
* ac1: voltage injection, ac2: current injection
define tmid(tv, ti) (tv*ti - 1)/(tv + ti + 2)
let tv1 = -(ac1.v(xph1.nxp) - ac1.v(xph1.nxn))/(ac1.v(xph1.inp) - ac1.v(xph1.inn))
let ti1 = (ac2.i(v.xph1.vxp) - ac2.i(v.xph1.vxn))/(ac2.i(v.xph1.vyp) - ac2.i(v.xph1.vyn))
let tc1 = -ac1.v(xph1.nxc)/ac1.v(xph1.cmco)
let tci1 = ac2.i(v.xph1.vxc)/ac2.i(v.xph1.vyc)
let tv2 = -(ac1.v(xph2.nxp) - ac1.v(xph2.nxn))/(ac1.v(xph2.inp) - ac1.v(xph2.inn))
let ti2 = (ac2.i(v.xph2.vxp) - ac2.i(v.xph2.vxn))/(ac2.i(v.xph2.vyp) - ac2.i(v.xph2.vyn))
let tc2 = -ac1.v(xph2.nxc)/ac1.v(xph2.cmco)
let tci2 = ac2.i(v.xph2.vxc)/ac2.i(v.xph2.vyc)
let tdm1 = tmid(tv1, ti1)
let tcm1 = tmid(tc1, tci1)
let tdm2 = tmid(tv2, ti2)
let tcm2 = tmid(tc2, tci2)
let gdm1 = db(tdm1)
let gcm1 = db(tcm1)
let gdm2 = db(tdm2)
let gcm2 = db(tcm2)
* phase margin: 180 deg plus the principal phase of T at its unity-gain frequency (a stable loop lags
* by less than 180 deg there; a phase advance read as more than 180 deg is folded back as a lag)
let pdm1 = 180 + ph(tdm1)*180/pi
let pcm1 = 180 + ph(tcm1)*180/pi
let pdm2 = 180 + ph(tdm2)*180/pi
let pcm2 = 180 + ph(tcm2)*180/pi
let aota = db((ac1.v(xph1.xp) - ac1.v(xph1.xn))/(ac1.v(xph1.inp) - ac1.v(xph1.inn)))
meas ac f_dm1 when gdm1=0 fall=1
meas ac f_cm1 when gcm1=0 fall=1
meas ac f_dm2 when gdm2=0 fall=1
meas ac f_cm2 when gcm2=0 fall=1
meas ac pm_dm1 find pdm1 at=f_dm1
meas ac pm_cm1 find pcm1 at=f_cm1
meas ac pm_dm2 find pdm2 at=f_dm2
meas ac pm_cm2 find pcm2 at=f_cm2
meas ac a0 find aota at=10
meas ac t0_dm find gdm1 at=10
meas ac t0_cm find gcm1 at=10
let ugf = f_dm1/1e6
let ugfcm = f_cm1/1e6
let ugf2 = f_dm2/1e6
let ugfcm2 = f_cm2/1e6
if pm_dm1 > 180
  let pm_dm1 = pm_dm1 - 360
end
if pm_cm1 > 180
  let pm_cm1 = pm_cm1 - 360
end
if pm_dm2 > 180
  let pm_dm2 = pm_dm2 - 360
end
if pm_cm2 > 180
  let pm_cm2 = pm_cm2 - 360
end
echo "pm_ota_deg = $&pm_dm1"
echo "pm_cmfb_deg = $&pm_cm1"
echo "pm_ota_ph2_deg = $&pm_dm2"
echo "pm_cmfb_ph2_deg = $&pm_cm2"
echo "a0_db = $&a0"
echo "ugf_mhz = $&ugf"
echo "ugf_cm_mhz = $&ugfcm"
echo "ugf_ph2_mhz = $&ugf2"
echo "ugf_cm_ph2_mhz = $&ugfcm2"
echo "t0_dm_db = $&t0_dm"
echo "t0_cm_db = $&t0_cm"
.endc
.end
