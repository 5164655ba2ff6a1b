* gain2_tg43: gain2's feedback switch (XS1A_FB, XS1B_FB, XS2A_FB, XS2B_FB), a transmission gate at
* its one size: cells/gain2.sp's gain2_tg wn=4u wp=8u m=43 (sized there by the path rule,
* benches/sw_ron.sp). Drawn as layout/gain2_core.py's leaf gain2_tg43: the same widths as 20 fingers
* of 8.6u (NMOS) and 17.2u (PMOS), the strips alternating A and B (fewer fingers than m: the
* extraction has one MOS a finger, and the stage's transient pays for each). Written for the
* leaf's LVS; gain2.sp still instantiates gain2_tg.
.subckt gain2_tg43 A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=8.6u l=0.13u as=2.924p ad=2.924p ps=17.88u pd=17.88u m=20
XMP A CB B VDD sg13_lv_pmos w=17.2u l=0.13u as=5.848p ad=5.848p ps=35.08u pd=35.08u m=20
.ends gain2_tg43
