* gain2_tg37: gain2's flip switch (XS1A_FL, XS1B_FL, XS2A_FL, XS2B_FL), a transmission gate at its
* one size: cells/gain2.sp's gain2_tg wn=4u wp=8u m=37 (sized there by the path rule,
* benches/sw_ron.sp). Drawn as layout/gain2_core.py's leaf gain2_tg37: the same widths as 20 fingers
* of 7.4u (NMOS) and 14.8u (PMOS), the strips alternating A and B (fewer fingers than m: the
* extraction has one MOS a finger, and the stage's transient pays for each). Written for the
* leaf's LVS; gain2.sp still instantiates gain2_tg.
.subckt gain2_tg37 A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=7.4u l=0.13u as=2.516p ad=2.516p ps=15.48u pd=15.48u m=20
XMP A CB B VDD sg13_lv_pmos w=14.8u l=0.13u as=5.032p ad=5.032p ps=30.28u pd=30.28u m=20
.ends gain2_tg37
