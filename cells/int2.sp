* int2: second integrator, bottom-plate, gain Cs2/Cf2 = 1 pF / 0.5 pF = 2, fully differential.
*
* Phase 2 (Q2): Cs2 samples int1's output X1 (bottom to XIP/XIN), top to VICM (Q2E opens it first).
* Phase 1 (Q1): the bottom moves to the eighth-scale DAC level (DP: P side to VR8P, N side to VR8N;
* DN: swapped), the top joins the virtual ground: x2 += 2 (x1 - D/8). Same polarity as int1: the
* P-side capacitor's top joins VG2N (= INN of the OTA), whose loop closes through XP.
* RST (sequencer) empties Cf2.
*
* Switch sizes from the path rule (architecture; benches/sw_ron.sp prints each path's time constant
* and residue): sum of switch resistances times the capacitance (x1.1 for cap bcs) plus the driving
* OTA's time constant <= a tenth of the shortest slot, switches at ss, 1.08 V, -40 C. X1 sits within
* about VCM +- 0.1 V and VR8P/N at VCM +- 37.5 mV, near mid-rail where a TG is weakest. Each path's
* OTA takes most of its tenth of the slot at ss_cold (ota_i1 holding 14.3 MHz, 11.1 ns, of the
* sampling path's 17.5; ota_i2 12.6 MHz, 12.6 ns, of the phase-1 path's 16.6), so the switches get
* the rest: sampling TG 18u/36u (6 x 3u/6u), 4.71 kohm, and top 6u, 0.47 kohm (path 16.8 ns,
* residue 3.0e-5); VR8 TG 36u/72u (12 x 3u/6u), 1.42 kohm, and top 6u (path 14.7 ns, 1.3e-5)
* (sw_ron at ss_cold, 2026-12-26, schematic). The VR8 TGs put 72 um NMOS on DP/DN and 144 um PMOS
* on DPB/DNB: clkgen drives those lines through inv_4/inv_8 (clk_order).

* Transmission gate and NMOS switch (sizes per instance).
* m parallel copies of one finger each (wide single-finger PMOS: see cells/int1.sp).
.subckt int2_tg A B C CB VDD VSS wn=1u wp=2u m=1
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} m={m}
XMP A CB B VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} m={m}
.ends int2_tg

.subckt int2_ns A B C VSS wn=1u
XMN A C B VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends int2_ns

.subckt int2 VDD VSS XIP XIN XP XN VR8P VR8N VCM VICM IB PD RST Q1 Q1B Q1E Q2 Q2B Q2E
+ DP DPB DN DNB

XOTA VDD VSS VG2P VG2N XP XN CMC IB PD ota_i2
XCM VDD VSS XP XN CMC VCM IB PD Q1 Q1B Q2 Q2B cmfb_i2

* Sampling capacitors 1 pF (25.8 um square): kT/C 1.4 uV at the input after noise shaping.
XCSP TSP BSP cap_cmim w=25.8u l=25.8u
XCSN TSN BSN cap_cmim w=25.8u l=25.8u
* Integrating capacitors 0.5 pF (18.25 um square).
XCFP VG2N XP cap_cmim w=18.25u l=18.25u
XCFN VG2P XN cap_cmim w=18.25u l=18.25u

* Phase 2: sample X1.
* TG 18u/36u (6 x 3u/6u) on X1, 4.7 kohm at ss_cold; top NMOS 6u at VICM, 0.47 kohm.
XSX_P BSP XIP Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XSX_N BSN XIN Q2 Q2B VDD VSS int2_tg wn=3u wp=6u m=6
XST_P TSP VICM Q2E VSS int2_ns wn=6u
XST_N TSN VICM Q2E VSS int2_ns wn=6u
* Phase 1: eighth-scale DAC level on the bottom, top to the ground.
* VR8 switches TG 36u/72u (12 x 3u/6u; mid-rail levels), 1.42 kohm at ss_cold; top NMOS 6u at VICM.
XDP_P BSP VR8P DP DPB VDD VSS int2_tg wn=3u wp=6u m=12
XDP_N BSN VR8N DP DPB VDD VSS int2_tg wn=3u wp=6u m=12
XDN_P BSP VR8N DN DNB VDD VSS int2_tg wn=3u wp=6u m=12
XDN_N BSN VR8P DN DNB VDD VSS int2_tg wn=3u wp=6u m=12
XIT_P TSP VG2N Q1E VSS int2_ns wn=6u
XIT_N TSN VG2P Q1E VSS int2_ns wn=6u

* RST hold (static).
XRSTI RSTB RST VDD VSS sg13g2_inv_1
XRST_GP VG2P VICM RST VSS int2_ns wn=1u
XRST_GN VG2N VICM RST VSS int2_ns wn=1u
XRST_P XP VCM RST RSTB VDD VSS int2_tg wn=1u wp=2u
XRST_N XN VCM RST RSTB VDD VSS int2_tg wn=1u wp=2u

* Estimated wire loads: grounds about 60 um (10 fF), outputs about 150 um to the comparator (20 fF).
XWG_P VG2P VSS cap_cmim w=2.58u l=2.58u
XWG_N VG2N VSS cap_cmim w=2.58u l=2.58u
XWO_P XP VSS cap_cmim w=3.65u l=3.65u
XWO_N XN VSS cap_cmim w=3.65u l=3.65u
.ends int2
