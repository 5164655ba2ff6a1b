* gain2_tg13: gain2's input switch (XS1A_IN, XS1B_IN, XS2A_IN, XS2B_IN), a transmission gate at its
* one size: cells/gain2.sp's gain2_tg wn=5u wp=10u m=13 (sized there by the path rule,
* benches/sw_ron.sp). Drawn as layout/gain2_core.py's leaf gain2_tg13: the same widths as 10 fingers
* of 6.5u (NMOS) and 13u (PMOS), the strips alternating A and B (fewer fingers than m: the
* extraction has one MOS a finger, and the stage's transient pays for each). Written for the
* leaf's LVS; gain2.sp still instantiates gain2_tg.
.subckt gain2_tg13 A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=6.5u l=0.13u as=2.21p ad=2.21p ps=13.68u pd=13.68u m=10
XMP A CB B VDD sg13_lv_pmos w=13u l=0.13u as=4.42p ad=4.42p ps=26.68u pd=26.68u m=10
.ends gain2_tg13
