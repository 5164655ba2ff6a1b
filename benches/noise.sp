noise: the modulator's input-referred noise, 20 Hz to 10 kHz (estimate: .noise, sampled, plus kT/C)
* ngspice has no periodic noise analysis, so the figure is an estimate built from three parts:
*  1. kT/C of each sampling capacitor (both phases), white over 0 to fs/2, 1/OSR in band, referred
*     to VIN through the stage's charge equations and the gains in front of it.
*  2. OTA thermal noise as sampled noise: .noise of each OTA (with its CMFB and bias) in the
*     closed-loop network of the phase that ends in a sampling instant, output noise at the sampled
*     quantity integrated from 10 kHz to 10 GHz (all that the loop passes; below 10 kHz is term 3),
*     taken as a white sequence spread over 0 to fs/2 (1/OSR in band), then referred to VIN.
*  3. OTA 1/f noise in 20 Hz to 10 kHz: the flicker parts of the OTA's devices in band, referred to
*     the OTA's input (over the gain from a 0 V source at its INP), then to VIN.
* Modulator (architecture): U = 2 VIN (gain2), x1 += (U - D vref)/16 (int1, Cs1/Cf1 = 2/32 pF),
* x2 += 2 (x1 - D vref/8) (int2, Cs2/Cf2 = 1/0.5 pF); OSR 128, fs 2.56 MHz, band 10 kHz.
* Networks (each a copy of its stability bench's network, loop closed, probes removed):
*  G2 amplify phase (P2): per side Cf 6 pF ground to opposite output, storing capacitor 6 pF to VCM,
*     int1's Cs1 2 pF on each output (stab_g2, suffix 2).
*  G2 phase 1 (P1): storing capacitor in feedback, sampling capacitor to the input at VCM
*     (suffix 1).
*  I1 integrating phase (Q1, DP): Cs1 from VREF to the ground through int1's switch devices, Cf1
*     32 pF (stab_i1, XPH1).
*  I2 integrating phase (Q1, DP): Cs2 1 pF from VR8 to the ground, Cf2 0.5 pF (stab_i2, XPH1).
* DC paths on the floating grounds and on CMC are inductors (noiseless, open above 1 Hz) fed by
* behavioural sources (noiseless); every bench resistor is noisy=0, so the differential output noise
* is the OTA's and its CMFB's and bias's. In I1 and I2 the closed switches' own noise (part of their
* capacitors' kT/C, term 1) is taken out of the integral device by device.
* Bias: two bias blocks (the circuit's own IB currents at the corner): the first feeds G2's amplify
* copy, int1 and int2 and gives VICM; the second feeds G2's phase-1 copy.
* Referral: every term is taken to U (gain2's differential output) with the factor that the stage's
* charge equations as built give (model/stage.py, cycle_output and ground_factors: grounds' common mode
* free, c1 sampling, c2 storing): U = 2 VID - 2 d1 - (1 + c2/c1) d2, d1 and d2 the grounds'
* differential at the end of phase 1 and of phase 2; then to VIN by U = 2 VIN.
* Prints (uV rms at the modulator's differential input), each term followed by its factor to U
* (k_...): kt_g2_uv, kt_i1_uv, kt_i2_uv, ota_g2_th_ph2_uv, ota_g2_th_ph1_uv, ota_g2_th_uv,
* ota_i1_th_uv, ota_i2_th_uv, ota_g2_flicker_uv (the chopped residue; ota_g2_flicker_unchopped_uv
* beside it), ota_i1_flicker_uv; vn_uv (root sum of squares); w_i2 (int2's in-band weight), temp_c
* (the analysis temperature).
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp

* ---------------------------------------------------------------------------------------------
* int1's integrating-phase network (as cells/int1.sp and benches/stab_i1.sp), loop closed.
* VNI: 0 V series source at the OTA's INP (the .noise input for input-referred noise).
* SMP: differential voltage on Cs1 (top minus bottom, P minus N), the quantity Cs1 leaves with at
* Q1E's fall.
.subckt noise_i1_net VDD VSS VCM VICM VREFP VREFN UP UN IB Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB
+ RST RSTB SMP
XOTA VDD VSS INP VG1N XP XN CMC IB PD ota_i1
XCM VDD VSS XP XN CMC VCM IB PD Q1 Q1B Q2 Q2B cmfb_i1
VPD PD VSS 0
VNI INP VG1P dc 0 ac 0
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
* int2's input network on X1 (its sampling switch is open in this phase)
XSX_P BS2P XP Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XSX_N BS2N XN Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XCS2P TS2P BS2P cap_cmim w=25.8u l=25.8u
XCS2N TS2N BS2N cap_cmim w=25.8u l=25.8u
XST2_P TS2P VICM Q2E VSS int2_ns wn=6u
XST2_N TS2N VICM Q2E VSS int2_ns wn=6u
XIT2_P TS2P VG2N Q1E VSS int2_ns wn=6u
XIT2_N TS2N VG2P Q1E VSS int2_ns wn=6u
RVG2P VG2P VICM 10k noisy=0
RVG2N VG2N VICM 10k noisy=0
* DC paths: each output to the opposite ground shifted by VCM - VICM (grounds at VICM), and a
* common-mode servo onto CMC (outputs' common mode at VCM)
ESHP SHP VSS vol='v(XN) - v(VCM) + v(VICM)'
LDCP SHP VG1P 1e12
ESHN SHN VSS vol='v(XP) - v(VCM) + v(VICM)'
LDCN SHN VG1N 1e12
ESRV SRV VSS vol='min(max(v(IB) + 10*((v(XP) + v(XN))/2 - v(VCM)), v(VSS)), v(VDD))'
LSRV SRV CMC 1e15
ESMP SMP VSS vol='v(TSP) - v(BSP) - v(TSN) + v(BSN)'
.ends noise_i1_net

* ---------------------------------------------------------------------------------------------
* int2's integrating-phase network (as cells/int2.sp and benches/stab_i2.sp), loop closed.
.subckt noise_i2_net VDD VSS VCM VICM VREFP VREFN UP UN IB Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB
+ RST RSTB SMP
XOTA VDD VSS INP VG2N XP XN CMC IB PD ota_i2
XCM VDD VSS XP XN CMC VCM IB PD Q1 Q1B Q2 Q2B cmfb_i2
VPD PD VSS 0
VNI INP VG2P dc 0 ac 0
XCSP TSP BSP cap_cmim w=25.8u l=25.8u
XCSN TSN BSN cap_cmim w=25.8u l=25.8u
XCFP VG2N XP cap_cmim w=18.25u l=18.25u
XCFN VG2P XN cap_cmim w=18.25u l=18.25u
XSX_P BSP UP Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XSX_N BSN UN Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XST_P TSP VICM Q2E VSS int2_ns wn=6u
XST_N TSN VICM Q2E VSS int2_ns wn=6u
XDP_P BSP VREFP DP DPB VDD VSS int2_tg wn=3u wp=6u m=12
XDP_N BSN VREFN DP DPB VDD VSS int2_tg wn=3u wp=6u m=12
XDN_P BSP VREFN DN DNB VDD VSS int2_tg wn=3u wp=6u m=12
XDN_N BSN VREFP DN DNB VDD VSS int2_tg wn=3u wp=6u m=12
XIT_P TSP VG2N Q1E VSS int2_ns wn=6u
XIT_N TSN VG2P Q1E VSS int2_ns wn=6u
XRST_GP VG2P VICM RST VSS int2_ns wn=1u
XRST_GN VG2N VICM RST VSS int2_ns wn=1u
XRST_P XP VCM RST RSTB VDD VSS int2_tg wn=1u wp=2u
XRST_N XN VCM RST RSTB VDD VSS int2_tg wn=1u wp=2u
XWG_P VG2P VSS cap_cmim w=2.58u l=2.58u
XWG_N VG2N VSS cap_cmim w=2.58u l=2.58u
XWO_P XP VSS cap_cmim w=3.65u l=3.65u
XWO_N XN VSS cap_cmim w=3.65u l=3.65u
* the comparator's input gates (estimate, 20 fF a side)
XCMP_P XP VSS cap_cmim w=3.65u l=3.65u
XCMP_N XN VSS cap_cmim w=3.65u l=3.65u
ESHP SHP VSS vol='v(XN) - v(VCM) + v(VICM)'
LDCP SHP VG2P 1e12
ESHN SHN VSS vol='v(XP) - v(VCM) + v(VICM)'
LDCN SHN VG2N 1e12
ESRV SRV VSS vol='min(max(v(IB) + 10*((v(XP) + v(XN))/2 - v(VCM)), v(VSS)), v(VDD))'
LSRV SRV CMC 1e15
ESMP SMP VSS vol='v(TSP) - v(BSP) - v(TSN) + v(BSN)'
.ends noise_i2_net

* ---------------------------------------------------------------------------------------------
* supplies, references and static phase lines (1 kOhm drivers, noiseless: bench stimulus)
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k noisy=0
VPD PDS 0 0
RPD PDS PD 1k noisy=0
VVCM VCMS 0 {vdd/2}
RVCM VCMS VCM 100 noisy=0
CVCM VCM 0 50p
VHI HIS 0 {vdd}
RHI HIS HI 1k noisy=0
VLO LOS 0 0
RLO LOS LO 1k noisy=0
* int1's references VCM +- vref/2, int2's VCM +- vref/16
VRPS VRPS 0 {vdd/2 + vref/2}
RRP VRPS VREFP 100 noisy=0
CRP VREFP 0 50p
VRNS VRNS 0 {vdd/2 - vref/2}
RRN VRNS VREFN 100 noisy=0
CRN VREFN 0 50p
VR8PS VR8PS 0 {vdd/2 + vref/16}
RR8P VR8PS VR8P 100 noisy=0
CR8P VR8P 0 50p
VR8NS VR8NS 0 {vdd/2 - vref/16}
RR8N VR8NS VR8N 100 noisy=0
CR8N VR8N 0 50p
* the integrators' inputs at mid-scale (source resistance of the stage in front)
RUP VCM UP 1k noisy=0
RUN VCM UN 1k noisy=0

* bias blocks
XB VDD 0 EN IBG2 IBI1 IBI2 VICM bias
XB2 VDD 0 EN IBG2B IBX1 IBX2 VICMX bias
XLD1 IBX1 IBX1 VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLD2 IBX2 IBX2 VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- G2, amplify phase (P2 high) ----
XA2 VDD 0 XP2 XN2 OP2 ON2 CM2 IBG2 PD 0 ota_g2
XC2 VDD 0 OP2 ON2 CM2 VCM IBG2 PD LO HI HI LO cmfb_g2
VNI2 XP2 YP2 dc 0 ac 0
* Cf 6 pF (63.2 um square), storing capacitor 6 pF to VCM
XF2P YP2 ON2 cap_cmim w=63.2u l=63.2u
XF2N XN2 OP2 cap_cmim w=63.2u l=63.2u
XS2P YP2 VCM cap_cmim w=63.2u l=63.2u
XS2N XN2 VCM cap_cmim w=63.2u l=63.2u
* virtual-ground parasitics: reset and crossing switch junctions, top-plate wiring, 0.15 pF
XG2P YP2 0 cap_cmim w=10u l=10u
XG2N XN2 0 cap_cmim w=10u l=10u
* int1's Cs1, 2 pF (36.5 um square), top plate at VICM
XL2P OP2 VICM cap_cmim w=36.5u l=36.5u
XL2N ON2 VICM cap_cmim w=36.5u l=36.5u
* output wiring to int1 and the CMFB, 50 fF a side
XW2P OP2 0 cap_cmim w=5.8u l=5.8u
XW2N ON2 0 cap_cmim w=5.8u l=5.8u
LD2P YP2 VICM 1e12
LD2N XN2 VICM 1e12
ES2 SV2 0 vol='min(max(v(IBG2) + 10*((v(OP2) + v(ON2))/2 - v(VCM)), 0), v(VDD))'
LS2 SV2 CM2 1e15

* ---- G2, phase 1 (P1 high) ----
XA1 VDD 0 XP1 XN1 OP1 ON1 CM1 IBG2B PD 0 ota_g2
XC1 VDD 0 OP1 ON1 CM1 VCM IBG2B PD HI LO LO HI cmfb_g2
VNI1 XP1 YP1 dc 0 ac 0
* storing capacitor in feedback, sampling capacitor from the input source at VCM
XF1P YP1 ON1 cap_cmim w=63.2u l=63.2u
XF1N XN1 OP1 cap_cmim w=63.2u l=63.2u
XS1P YP1 VCM cap_cmim w=63.2u l=63.2u
XS1N XN1 VCM cap_cmim w=63.2u l=63.2u
XG1P YP1 0 cap_cmim w=10u l=10u
XG1N XN1 0 cap_cmim w=10u l=10u
XW1P OP1 0 cap_cmim w=5.8u l=5.8u
XW1N ON1 0 cap_cmim w=5.8u l=5.8u
LD1P YP1 VICM 1e12
LD1N XN1 VICM 1e12
ES1 SV1 0 vol='min(max(v(IBG2B) + 10*((v(OP1) + v(ON1))/2 - v(VCM)), 0), v(VDD))'
LS1 SV1 CM1 1e15

* ---- int1 and int2, integrating phase (Q1, Q1E and DP high) ----
* ports: ... IB Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB RST RSTB SMP
XI1 VDD 0 VCM VICM VREFP VREFN UP UN IBI1 HI LO HI LO HI LO HI LO LO HI LO HI SMP1 noise_i1_net
XI2 VDD 0 VCM VICM VR8P VR8N UP UN IBI2 HI LO HI LO HI LO HI LO LO HI LO HI SMP2 noise_i2_net

* The operating point starts from every OTA's outputs at mid-rail, as stab_g2's does: from zero, with
* ota_i1's pair at one finger a side (the planted fault fault_circuit_model) gmin and source stepping
* failed at ss_cold, and the clean circuit converges to the same point either way.
.nodeset v(OP1)={vdd/2} v(ON1)={vdd/2} v(OP2)={vdd/2} v(ON2)={vdd/2}
.nodeset v(xi1.xp)={vdd/2} v(xi1.xn)={vdd/2} v(xi2.xp)={vdd/2} v(xi2.xn)={vdd/2}
.control
set num_threads=1
op
echo "note: estimate from .noise plus kT/C; ngspice has no periodic noise analysis"
let vicm_v = v(vicm)
echo "vicm_v = $&vicm_v"
setplot const
let temp_c = $temp
echo "temp_c = $&temp_c"
let kb = 1.380649e-23
let tk = temp_c + 273.15
let osr = 128
let fs = 2.56e6
let fl = 20
let fb = 10e3
let cg2 = 6e-12
let cs1 = 2e-12
let cs2 = 1e-12
* Factors to U, from the charge equations as built (model/stage.py; tests/test_stage.py holds the
* known answers 2 and 2 for four equal capacitors). c1 = c2 = cg2 here.
* phase 1: the grounds' differential d1 reaches U with -2, whatever c2/c1 (not the published c1/c1')
let k_g2_ph1 = 2
* phase 2: the run reads U itself (its network carries the 1 + c2/c1 of d2)
let k_g2_ph2 = 1
* a slow offset (d1 = d2): 2 + 1 + c2/c1 = 4 at U (the published grounds-held stage: 2 + c1/c1' = 3)
let k_g2_os = 3 + cg2/cg2
* int1: an error vg on Cs1 is an error vg at U
let k_i1 = 1
* int2's weight: in-band mean of |16 (1 - z^-1)|^2 = 256 * 4 sin^2(pi f/fs), 20 Hz to 10 kHz
let nw = 4001
let fw = fl + (fb - fl)*vector(nw)/(nw - 1)
let w_i2 = mean(1024*sin(pi*fw/fs)^2)
echo "w_i2 = $&w_i2"

* int2: an error at X1 reaches U through 16 (1 - z^-1), whose in-band rms is sqrt(w_i2)
let k_i2 = sqrt(w_i2)

* kT/C: white over 0 to fs/2, 1/OSR in band, referred to U, then /2 to VIN. gain2, three parts:
* - phase 1: a noise voltage in series with c1 (its input and top switches) enters as VIN does, 2 at
*   U (k_kt_g2_ph1); kT/c1 a side, 2kT/c1 differential. Noise in series with c2, then in feedback,
*   only moves the output: the grounds' charge sets c2's.
* - the grounds' reset: RE's opening leaves each ground with a charge of variance kT (c1 + c2 + cpg);
*   the grounds' difference dQ reaches U as dQ/c1 (k_kt_g2_rst; model/stage.py, cycle_output with
*   qa0 and qb0), a variance 2kT (2 c1 + cpg)/c1^2 at U. cpg: the grounds' own capacitance,
*   an estimate (0.15 pF of switch junctions and wiring, as the networks' XG, and ota_g2's input
*   pair's gate, 30 x 8u x 0.5u = 120 um2 a side).
* - phase 2: two paths a side, c2 through its top switch and VCM switch, and the flipped c1 through
*   its crossed top switch and flip switch in feedback; each reaches U with c2/c1 = 1 and 1
*   (k_kt_g2_ph2) and is taken at kT/C a side, its most (the feedback path's resistance is seen at
*   U only within the loop's bandwidth, well below its RC corner): 4kT/C differential.
* int1: Cs1's 4kT/C (both phases) is an error at U (k_i1); int2: Cs2's at X1 (k_i2).
let cpg = 1e-12
let k_kt_g2_ph1 = 2
let k_kt_g2_rst = 1
let k_kt_g2_ph2 = 1
let kt_g2_u2 = k_kt_g2_ph1^2*2*kb*tk/cg2 + k_kt_g2_rst^2*2*kb*tk*(2*cg2 + cpg)/cg2^2
let kt_g2_u2 = kt_g2_u2 + k_kt_g2_ph2^2*4*kb*tk/cg2
let kt_g2_uv = 1e6*sqrt(kt_g2_u2/osr)/2
let kt_i1_uv = 1e6*k_i1*sqrt(4*kb*tk/(cs1*osr))/2
let kt_i2_uv = 1e6*k_i2*sqrt(4*kb*tk/(cs2*osr))/2

* Device lists: the switches of I1 and I2 (TG halves, NMOS switches), whose own noise is their
* capacitor's kT/C (term 1); each OTA's devices for its 1/f sum (differential path and bias).
set sw_i1 = ( xdp_p.xmp.nsg13_lv_pmos xdp_n.xmn.nsg13_lv_nmos xdn_p.xmn.nsg13_lv_nmos
+ xdn_n.xmp.nsg13_lv_pmos xsu_pa.xmn.nsg13_lv_nmos xsu_pa.xmp.nsg13_lv_pmos xsu_na.xmn.nsg13_lv_nmos
+ xsu_na.xmp.nsg13_lv_pmos xsu_pb.xmn.nsg13_lv_nmos xsu_pb.xmp.nsg13_lv_pmos xsu_nb.xmn.nsg13_lv_nmos
+ xsu_nb.xmp.nsg13_lv_pmos xrst_p.xmn.nsg13_lv_nmos xrst_p.xmp.nsg13_lv_pmos
+ xrst_n.xmn.nsg13_lv_nmos xrst_n.xmp.nsg13_lv_pmos xit_p.xmn.nsg13_lv_nmos
+ xit_n.xmn.nsg13_lv_nmos xst_p.xmn.nsg13_lv_nmos xst_n.xmn.nsg13_lv_nmos
+ xrst_gp.xmn.nsg13_lv_nmos xrst_gn.xmn.nsg13_lv_nmos )
set sw_i2 = ( xdp_p.xmn.nsg13_lv_nmos xdp_p.xmp.nsg13_lv_pmos xdp_n.xmn.nsg13_lv_nmos
+ xdp_n.xmp.nsg13_lv_pmos xdn_p.xmn.nsg13_lv_nmos xdn_p.xmp.nsg13_lv_pmos xdn_n.xmn.nsg13_lv_nmos
+ xdn_n.xmp.nsg13_lv_pmos xsx_p.xmn.nsg13_lv_nmos xsx_p.xmp.nsg13_lv_pmos xsx_n.xmn.nsg13_lv_nmos
+ xsx_n.xmp.nsg13_lv_pmos xrst_p.xmn.nsg13_lv_nmos xrst_p.xmp.nsg13_lv_pmos
+ xrst_n.xmn.nsg13_lv_nmos xrst_n.xmp.nsg13_lv_pmos xit_p.xmn.nsg13_lv_nmos
+ xit_n.xmn.nsg13_lv_nmos xst_p.xmn.nsg13_lv_nmos xst_n.xmn.nsg13_lv_nmos
+ xrst_gp.xmn.nsg13_lv_nmos xrst_gn.xmn.nsg13_lv_nmos )
set fl_g2 = ( xm1.nsg13_lv_pmos_flicker xm2.nsg13_lv_pmos_flicker xmn1.nsg13_lv_nmos_flicker
+ xmn2.nsg13_lv_nmos_flicker xmc1.nsg13_lv_nmos_flicker xmc2.nsg13_lv_nmos_flicker
+ xmpc1.nsg13_lv_pmos_flicker xmpc2.nsg13_lv_pmos_flicker xmpt1.nsg13_lv_pmos_flicker
+ xmpt2.nsg13_lv_pmos_flicker xmib.nsg13_lv_pmos_flicker xmt.nsg13_lv_pmos_flicker
+ xmbf.nsg13_lv_pmos_flicker xmbc.nsg13_lv_pmos_flicker xmncd.nsg13_lv_nmos_flicker
+ xmnd.nsg13_lv_nmos_flicker xmb3.nsg13_lv_nmos_flicker xmpcd.nsg13_lv_pmos_flicker
+ xmd1.nsg13_lv_nmos_flicker xmd2.nsg13_lv_nmos_flicker xml1.nsg13_lv_pmos_flicker
+ xml2.nsg13_lv_pmos_flicker )
set fl_i1 = ( xm1.nsg13_lv_pmos_flicker xm2.nsg13_lv_pmos_flicker xmsp.nsg13_lv_nmos_flicker
+ xmsn.nsg13_lv_nmos_flicker xmc1p.nsg13_lv_nmos_flicker xmc1n.nsg13_lv_nmos_flicker
+ xmc2p.nsg13_lv_nmos_flicker xmc2n.nsg13_lv_nmos_flicker xmcpp.nsg13_lv_pmos_flicker
+ xmcpn.nsg13_lv_pmos_flicker xmpsp.nsg13_lv_pmos_flicker xmpsn.nsg13_lv_pmos_flicker
+ xmib.nsg13_lv_pmos_flicker xmt.nsg13_lv_pmos_flicker xmb1.nsg13_lv_pmos_flicker
+ xmnb.nsg13_lv_nmos_flicker xmb2.nsg13_lv_pmos_flicker xmcb.nsg13_lv_nmos_flicker
+ xmb3.nsg13_lv_nmos_flicker xmcpb.nsg13_lv_pmos_flicker )

* Runs, one a column: the output (the sampled quantity), the .noise input, the sweep (type, points,
* from, to), the kind, the device list (rdl: 0 none, 1 fl_g2, 2 sw_i1, 3 fl_i1, 4 sw_i2) and its
* instance prefix, the factor to U, the switches' figure (sw runs) and the figure (uV rms at VIN).
* Run r leaves its spectra in plot noise(2r - 1). Kinds:
* th: sampled noise, the output noise integrated from 10 kHz to 10 GHz (below 10 kHz is the 1/f
*   term), white over 0 to fs/2, 1/OSR in band;
* sw: as th, the listed switches' own noise taken out (their capacitors' kT/C, term 1) and printed
*   beside it;
* fl: in band, the listed OTA devices' 1/f parts at the output, divided by the gain from the OTA's
*   input to the output (onoise/inoise), so referred to the OTA's input; not sampled.
* The runs:
* 1 G2 amplify phase, U: what int1's Cs1 takes at Q2E's fall; to U with k_g2_ph2.
* 2 G2 phase 1, the grounds' differential d1: what the sampling pair leaves with at G1E's fall;
*   k_g2_ph1.
* 3 G2 amplify phase in band, printed as the unchopped term beside run 7's. Gate-current shot noise
*   is left out: into a floating ground it reads as 1/f^2 here, but the grounds are reset every
*   cycle (R slot). gain2's slow input noise reaches U as a slow offset, k_g2_os.
* 4 int1's integrating phase, the voltage on Cs1: Cs1 leaves with the ground's noise vg at Q1E's
*   fall, a charge Cs1 vg into Cf1, an error vg at U (k_i1).
* 5 int1 in band: an error vos at U (Cs1 moves between VICM and VICM + vos, k_i1).
* 6 int2's integrating phase, the voltage on Cs2: Cs2 leaves with vg, an error vg at X1 (k_i2).
* 7 stage chopping (architecture: pair 2 samples VIN crossed in cycle B, int1 samples U crossed):
*   the OTA's input noise reaches int1 multiplied by (-1)^n, so what lands in band is its noise
*   within fb of fs/2; its 1/f parts there, as in run 3. This chopped residue is gain2's term in the
*   sum, taken with the same 4: its noise near fs/2 reaches d1 and d2 about half a clock apart,
*   where |2 + 2 exp(-j w dt)| is at most 4 (2 sqrt(2) at exactly half a clock).
let fc_lo = fs/2 - fb
let fc_hi = fs/2 + fb
set rout = ( v(op2,on2) v(yp1,xn1) v(op2,on2) v(smp1)    v(smp1)    v(smp2)    v(op2,on2) )
set rsrc = ( vni2       vni1       vni2       v.xi1.vni v.xi1.vni  v.xi2.vni  vni2       )
set rsw  = ( dec        dec        dec        dec       dec        dec        lin        )
set rnp  = ( 40         40         40         40        40         40         201        )
set rf1  = ( 10k        10k        20         10k       20         10k        $&fc_lo    )
set rf2  = ( 10g        10g        10k        10g       10k        10g        $&fc_hi    )
set rkd  = ( th         th         fl         sw        fl         sw         fl         )
compose rdl values 0    0          1          2         3          4          1
set rpre = ( -          -          xa2        xi1       xi1.xota   xi2        xa2        )
set rk   = ( k_g2_ph2   k_g2_ph1   k_g2_os    k_i1      k_i1       k_i2       k_g2_os    )
set rfsw = ( -          -          -          sw_i1_uv  -          sw_i2_uv   -          )
set rfig = ( ota_g2_th_ph2_uv ota_g2_th_ph1_uv ota_g2_flicker_unchopped_uv ota_i1_th_uv
+ ota_i1_flicker_uv ota_i2_th_uv ota_g2_flicker_uv )
* each figure in the const plot; the runs' plots hold only their spectra and sums
foreach f $rfig sw_i1_uv sw_i2_uv
  let $f = 0
end
let r = 1
while r le $#rout
  noise $rout[$&r] $rsrc[$&r] $rsw[$&r] $rnp[$&r] $rf1[$&r] $rf2[$&r] 1
  let pn = 2*r - 1
  setplot noise$&pn
  set kd = $rkd[$&r]
  set pre = $rpre[$&r]
  set f = $rfig[$&r]
  set fsw = $rfsw[$&r]
  set k = $rk[$&r]
  set devs = ( )
  if rdl[r-1] eq 1
    set devs = ( $fl_g2 )
  end
  if rdl[r-1] eq 2
    set devs = ( $sw_i1 )
  end
  if rdl[r-1] eq 3
    set devs = ( $fl_i1 )
  end
  if rdl[r-1] eq 4
    set devs = ( $sw_i2 )
  end
  let dsum = onoise_spectrum*0
  foreach d $devs
    let dsum = dsum + onoise_n.{$pre}.$d^2
  end
  strcmp notfl $kd fl
  strcmp notsw $kd sw
  if $notfl eq 0
    let sint = integ(dsum*(inoise_spectrum/onoise_spectrum)^2)
    let vint = sint[length(sint) - 1]
    let $f = 1e6*$k*sqrt(vint)/2
  else
    if $notsw eq 0
      let sint = integ(onoise_spectrum^2 - dsum)
      let ssw = integ(dsum)
      let vsw = ssw[length(ssw) - 1]
      let $fsw = 1e6*$k*sqrt(vsw/osr)/2
    else
      let sint = integ(onoise_spectrum^2)
    end
    let vint = sint[length(sint) - 1]
    let $f = 1e6*$k*sqrt(vint/osr)/2
  end
  let r = r + 1
end

setplot const
let ota_g2_th_uv = sqrt(ota_g2_th_ph2_uv^2 + ota_g2_th_ph1_uv^2)
let kt_sq = kt_g2_uv^2 + kt_i1_uv^2 + kt_i2_uv^2
let th_sq = ota_g2_th_uv^2 + ota_i1_th_uv^2 + ota_i2_th_uv^2
let fl_sq = ota_g2_flicker_uv^2 + ota_i1_flicker_uv^2
let vn_uv = sqrt(kt_sq + th_sq + fl_sq)
* each term followed by its factor to U, under the factor's printed name
let k_kt_i1 = k_i1
let k_kt_i2 = k_i2
let k_i1_th = k_i1
let k_i2_th = k_i2
let k_i1_flicker = k_i1
foreach f kt_g2_uv k_kt_g2_ph1 k_kt_g2_rst k_kt_g2_ph2 kt_i1_uv k_kt_i1 kt_i2_uv k_kt_i2
+ ota_g2_th_ph2_uv k_g2_ph2 ota_g2_th_ph1_uv k_g2_ph1 ota_g2_th_uv ota_i1_th_uv k_i1_th ota_i2_th_uv
+ k_i2_th ota_g2_flicker_uv ota_g2_flicker_unchopped_uv k_g2_os ota_i1_flicker_uv k_i1_flicker
+ sw_i1_uv sw_i2_uv vn_uv
  let x = $f
  echo "$f = $&x"
end
.endc
.end
