* gain2_tg21: gain2's R slot's output switch to VCM (XR_P, XR_N), a transmission gate at its one
* size: cells/gain2.sp's gain2_tg wn=4u wp=8u m=21 (sized there by the path rule,
* benches/sw_ron.sp). Drawn as layout/gain2_core.py's leaf gain2_tg21: the same widths as 10 fingers
* of 8.4u (NMOS) and 16.8u (PMOS), the strips alternating A and B (fewer fingers than m: the
* extraction has one MOS a finger, and the stage's transient pays for each). Written for the
* leaf's LVS; gain2.sp still instantiates gain2_tg.
.subckt gain2_tg21 A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=8.4u l=0.13u as=2.856p ad=2.856p ps=17.48u pd=17.48u m=10
XMP A CB B VDD sg13_lv_pmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u m=10
.ends gain2_tg21
