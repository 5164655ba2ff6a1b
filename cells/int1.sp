* int1: first integrator, bottom-plate, gain Cs1/Cf1 = 2 pF / 32 pF = 1/16, fully differential.
*
* Phase 2 (Q2): Cs1 samples the gain stage's output U (bottom to UP/UN), top to VICM (Q2E opens it
* first). Phase 1 (Q1): the bottom moves to the DAC level on the same capacitor (DP: P side to
* VREFP, N side to VREFN; DN: swapped), the top joins the virtual ground (Q1E opens it first), so
* x1 += (U - D*vref)/16 with input and reference on one capacitor: the ADC's gain rests on gain2.
* OTA convention OUTP - OUTN = +A (INP - INN): the P-side capacitor's top joins VG1N (= INN), whose
* loop closes through XP, so XP rises with UP - VREF (a non-inverting integrator).
* RST (sequencer) empties Cf1: outputs to VCM, grounds to VICM.

* Transmission gate; Wn 2u / Wp 4u is about 2.2 kohm at 0.6 V, tau = 4.4 ns on 2 pF: 30 tau in a
* 145 ns phase.
.subckt int1_tg A B C CB VDD VSS wn=2u wp=4u
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP A CB B VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends int1_tg

.subckt int1_ns A B C VSS wn=2u
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends int1_ns

.subckt int1 VDD VSS UP UN XP XN VREFP VREFN VCM VICM IB PD RST Q1 Q1B Q1E Q2 Q2B Q2E
+ DP DPB DN DNB

XOTA VDD VSS VG1P VG1N XP XN CMC IB PD ota_i1
XCM VDD VSS XP XN CMC VCM IB PD Q1 Q1B Q2 Q2B cmfb_i1

* Sampling capacitors, 2 pF (36.5 um square): kT/C budget 4.4 uV at the input (architecture).
XCSP TSP BSP cap_cmim w=36.5u l=36.5u
XCSN TSN BSN cap_cmim w=36.5u l=36.5u
* Integrating capacitors, 32 pF (146 um square), top plate on the virtual ground.
XCFP VG1N XP cap_cmim w=146u l=146u
XCFN VG1P XN cap_cmim w=146u l=146u

* Phase 2: sample U.
XSU_P BSP UP Q2 Q2B VDD VSS int1_tg wn=2u wp=4u
XSU_N BSN UN Q2 Q2B VDD VSS int1_tg wn=2u wp=4u
XST_P TSP VICM Q2E VSS int1_ns wn=2u
XST_N TSN VICM Q2E VSS int1_ns wn=2u
* Phase 1: DAC level on the bottom, top to the ground.
XDP_P BSP VREFP DP DPB VDD VSS int1_tg wn=2u wp=4u
XDP_N BSN VREFN DP DPB VDD VSS int1_tg wn=2u wp=4u
XDN_P BSP VREFN DN DNB VDD VSS int1_tg wn=2u wp=4u
XDN_N BSN VREFP DN DNB VDD VSS int1_tg wn=2u wp=4u
XIT_P TSP VG1N Q1E VSS int1_ns wn=2u
XIT_N TSN VG1P Q1E VSS int1_ns wn=2u

* RST hold (static): small devices, local inverter for the PMOS halves.
XRSTI RSTB RST VDD VSS sg13g2_inv_1
XRST_GP VG1P VICM RST VSS int1_ns wn=1u
XRST_GN VG1N VICM RST VSS int1_ns wn=1u
XRST_P XP VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u
XRST_N XN VCM RST RSTB VDD VSS int1_tg wn=1u wp=2u

* Estimated wire loads: grounds about 100 um (15 fF), outputs about 200 um to int2 (30 fF).
XWG_P VG1P VSS cap_cmim w=3.16u l=3.16u
XWG_N VG1N VSS cap_cmim w=3.16u l=3.16u
XWO_P XP VSS cap_cmim w=4.47u l=4.47u
XWO_N XN VSS cap_cmim w=4.47u l=4.47u
.ends int1
