noise: the modulator's input-referred noise, 20 Hz to 10 kHz (estimate: .noise, sampled, plus kT/C)
* ngspice has no periodic noise analysis, so the figure is an estimate built from three parts:
*  1. kT/C of each sampling capacitor (4kT/C differential, both phases), white over 0 to fs/2, 1/OSR
*     in band, referred to VIN through the gains in front of it.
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
* Prints (uV rms at the modulator's differential input): kt_g2_uv, kt_i1_uv, kt_i2_uv,
* ota_g2_th_uv (with its two phases ota_g2_th_ph2_uv, ota_g2_th_ph1_uv), ota_i1_th_uv, ota_i2_th_uv,
* ota_g2_flicker_uv (the chopped residue; ota_g2_flicker_unchopped_uv beside it), ota_i1_flicker_uv,
* vn_uv (root sum of squares); w_i2 (int2's in-band weight), temp_c (the analysis temperature).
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
XDP_P BSP VREFP DPB VDD int1_ps wp=4u
XDP_N BSN VREFN DP VSS int1_ns wn=2u
XDN_P BSP VREFN DN VSS int1_ns wn=2u
XDN_N BSN VREFP DNB VDD int1_ps wp=4u
XIT_P TSP VG1N Q1E VSS int1_ns wn=4u
XIT_N TSN VG1P Q1E VSS int1_ns wn=4u
XRST_GP VG1P VICM RST VSS int1_ns wn=1u
XRST_GN VG1N VICM RST VSS int1_ns wn=1u
XRST_P XP VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u
XRST_N XN VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u
XWG_P VG1P VSS cap_cmim w=3.16u l=3.16u
XWG_N VG1N VSS cap_cmim w=3.16u l=3.16u
XWO_P XP VSS cap_cmim w=4.47u l=4.47u
XWO_N XN VSS cap_cmim w=4.47u l=4.47u
* int2's input network on X1 (its sampling switch is open in this phase)
XSX_P BS2P XP Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=3
XSX_N BS2N XN Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=3
XCS2P TS2P BS2P cap_cmim w=25.8u l=25.8u
XCS2N TS2N BS2N cap_cmim w=25.8u l=25.8u
XST2_P TS2P VICM Q2E VSS int2_ns wn=2u
XST2_N TS2N VICM Q2E VSS int2_ns wn=2u
XIT2_P TS2P VG2N Q1E VSS int2_ns wn=2u
XIT2_N TS2N VG2P Q1E VSS int2_ns wn=2u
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
XSX_P BSP UP Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=3
XSX_N BSN UN Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=3
XST_P TSP VICM Q2E VSS int2_ns wn=2u
XST_N TSN VICM Q2E VSS int2_ns wn=2u
XDP_P BSP VREFP DP DPB VDD VSS int2_tg wn=3u wp=6u m=2
XDP_N BSN VREFN DP DPB VDD VSS int2_tg wn=3u wp=6u m=2
XDN_P BSP VREFN DN DNB VDD VSS int2_tg wn=3u wp=6u m=2
XDN_N BSN VREFP DN DNB VDD VSS int2_tg wn=3u wp=6u m=2
XIT_P TSP VG2N Q1E VSS int2_ns wn=2u
XIT_N TSN VG2P Q1E VSS int2_ns wn=2u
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
* gain2's flicker factor (paper eq. 11): output (2 + C1/C1') vos, over the stage gain 2
let kfl_g2 = (2 + cg2/cg2)/2
* int2's weight: in-band mean of |16 (1 - z^-1)|^2 = 256 * 4 sin^2(pi f/fs), 20 Hz to 10 kHz
let nw = 4001
let fw = fl + (fb - fl)*vector(nw)/(nw - 1)
let w_i2 = mean(1024*sin(pi*fw/fs)^2)
echo "w_i2 = $&w_i2"

* kT/C: 4kT/C differential over 0 to fs/2, 1/OSR in band
* gain2: at VIN directly; int1: at U, /2 to VIN; int2: at X1, x 16(1 - z^-1) to U, /2 to VIN
let kt_g2_uv = 1e6*sqrt(4*kb*tk/(cg2*osr))
let kt_i1_uv = 1e6*sqrt(4*kb*tk/(cs1*osr)/4)
let kt_i2_uv = 1e6*sqrt(4*kb*tk/(cs2*osr)*w_i2/4)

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

* run 1 (spectra in noise1, totals in noise2): G2 amplify phase, U (what int1's Cs1 takes at
* Q2E's fall)
noise v(op2,on2) vni2 dec 40 10k 10g 1
setplot noise1
let s_g2p2 = integ(onoise_spectrum^2)
let v_g2p2 = s_g2p2[length(s_g2p2) - 1]
* run 2 (noise3, noise4): G2 phase 1, the grounds' differential voltage (what the sampling pair
* leaves with at G1E's fall)
noise v(yp1,xn1) vni1 dec 40 10k 10g 1
setplot noise3
let s_g2p1 = integ(onoise_spectrum^2)
let v_g2p1 = s_g2p1[length(s_g2p1) - 1]
* run 3 (noise5, noise6): G2 amplify phase in band: the OTA devices' 1/f parts at U, divided by the
* gain from the OTA's input to U (onoise/inoise). Gate-current shot noise is left out: into a
* floating ground it reads as 1/f^2 here, but the grounds are reset every cycle (R slot).
noise v(op2,on2) vni2 dec 40 20 10k 1
setplot noise5
let fsum = onoise_spectrum*0
foreach d $fl_g2
  let fsum = fsum + onoise_n.xa2.$d^2
end
let s_g2fl = integ(fsum*(inoise_spectrum/onoise_spectrum)^2)
let v_g2fl = s_g2fl[length(s_g2fl) - 1]
* run 4 (noise7, noise8): int1's integrating phase, the voltage on Cs1 (what Cs1 leaves with at
* Q1E's fall), the switches' own noise taken out
noise v(smp1) v.xi1.vni dec 40 10k 10g 1
setplot noise7
let sw = onoise_spectrum*0
foreach d $sw_i1
  let sw = sw + onoise_n.xi1.$d^2
end
let s_i1 = integ(onoise_spectrum^2 - sw)
let v_i1 = s_i1[length(s_i1) - 1]
let s_i1sw = integ(sw)
let v_i1sw = s_i1sw[length(s_i1sw) - 1]
* run 5 (noise9, noise10): int1 in band, the OTA devices' 1/f parts referred to its input
noise v(smp1) v.xi1.vni dec 40 20 10k 1
setplot noise9
let fsum = onoise_spectrum*0
foreach d $fl_i1
  let fsum = fsum + onoise_n.xi1.xota.$d^2
end
let s_i1fl = integ(fsum*(inoise_spectrum/onoise_spectrum)^2)
let v_i1fl = s_i1fl[length(s_i1fl) - 1]
* run 6 (noise11, noise12): int2's integrating phase, the voltage on Cs2, its switches' noise out
noise v(smp2) v.xi2.vni dec 40 10k 10g 1
setplot noise11
let sw = onoise_spectrum*0
foreach d $sw_i2
  let sw = sw + onoise_n.xi2.$d^2
end
let s_i2 = integ(onoise_spectrum^2 - sw)
let v_i2 = s_i2[length(s_i2) - 1]
let s_i2sw = integ(sw)
let v_i2sw = s_i2sw[length(s_i2sw) - 1]
* run 7 (noise13, noise14): stage chopping (architecture: pair 2 samples VIN crossed in cycle B,
* int1 samples U crossed): the OTA's input noise reaches int1 multiplied by (-1)^n, so what lands
* in band is its noise within fb of fs/2. Its 1/f parts there, referred to the OTA's input as in
* run 3; run 3's in-band figure is printed as the unchopped term for comparison.
let fc_lo = fs/2 - fb
let fc_hi = fs/2 + fb
noise v(op2,on2) vni2 lin 201 $&fc_lo $&fc_hi 1
setplot noise13
let fsum = onoise_spectrum*0
foreach d $fl_g2
  let fsum = fsum + onoise_n.xa2.$d^2
end
let s_g2ch = integ(fsum*(inoise_spectrum/onoise_spectrum)^2)
let v_g2ch = s_g2ch[length(s_g2ch) - 1]

setplot const
* Referrals (variances in V^2, then uV rms at VIN):
* G2 amplify: U's noise sampled by int1, white over 0 to fs/2, 1/OSR in band, /2 (U = 2 VIN).
* G2 phase 1: the sampling pair leaves the grounds with their noise vg and, flipped, moves C1 vg
*   onto the other ground: vg C1/C1' at U (the "1" of the paper's 2 + C1/C1'); 1/OSR, then /2.
* int1: Cs1 leaves with the ground's noise vg, a charge Cs1 vg into Cf1, the same as an error vg
*   at U; 1/OSR, then /2.
* int2: Cs2 leaves with vg, an error vg at X1; x 16(1 - z^-1) to U (x1 = U/16/(1 - z^-1)), its
*   in-band mean w_i2; 1/OSR, then /2.
let ota_g2_th_ph2_uv = 1e6*sqrt(noise1.v_g2p2/osr/4)
let ota_g2_th_ph1_uv = 1e6*sqrt(noise3.v_g2p1/osr/4)
let ota_g2_th_uv = sqrt(ota_g2_th_ph2_uv^2 + ota_g2_th_ph1_uv^2)
let ota_i1_th_uv = 1e6*sqrt(noise7.v_i1/osr/4)
let ota_i2_th_uv = 1e6*sqrt(noise11.v_i2*w_i2/osr/4)
let sw_i1_uv = 1e6*sqrt(noise7.v_i1sw/osr/4)
let sw_i2_uv = 1e6*sqrt(noise11.v_i2sw*w_i2/osr/4)
* 1/f: gain2's slow input noise vos gives (2 + C1/C1') vos at U (eq. 11), /2 to VIN; int1's is an
* error vos at U (Cs1 moves between VICM and VICM + vos), /2 to VIN. gain2's term in the sum is
* the chopped residue (run 7); the unchopped in-band figure (run 3) is printed beside it.
let ota_g2_flicker_unchopped_uv = 1e6*kfl_g2*sqrt(noise5.v_g2fl)
let ota_g2_flicker_uv = 1e6*kfl_g2*sqrt(noise13.v_g2ch)
let ota_i1_flicker_uv = 1e6*sqrt(noise9.v_i1fl)/2
let kt_sq = kt_g2_uv^2 + kt_i1_uv^2 + kt_i2_uv^2
let th_sq = ota_g2_th_uv^2 + ota_i1_th_uv^2 + ota_i2_th_uv^2
let fl_sq = ota_g2_flicker_uv^2 + ota_i1_flicker_uv^2
let vn_uv = sqrt(kt_sq + th_sq + fl_sq)
echo "kt_g2_uv = $&kt_g2_uv"
echo "kt_i1_uv = $&kt_i1_uv"
echo "kt_i2_uv = $&kt_i2_uv"
echo "ota_g2_th_ph2_uv = $&ota_g2_th_ph2_uv"
echo "ota_g2_th_ph1_uv = $&ota_g2_th_ph1_uv"
echo "ota_g2_th_uv = $&ota_g2_th_uv"
echo "ota_i1_th_uv = $&ota_i1_th_uv"
echo "ota_i2_th_uv = $&ota_i2_th_uv"
echo "ota_g2_flicker_uv = $&ota_g2_flicker_uv"
echo "ota_g2_flicker_unchopped_uv = $&ota_g2_flicker_unchopped_uv"
echo "ota_i1_flicker_uv = $&ota_i1_flicker_uv"
echo "sw_i1_uv = $&sw_i1_uv"
echo "sw_i2_uv = $&sw_i2_uv"
echo "vn_uv = $&vn_uv"
.endc
.end
