* gain2_tg37: gain2's flip switch (XS1A_FL, XS1B_FL, XS2A_FL, XS2B_FL), a transmission gate at its
* one size: cells/gain2.sp's gain2_tg wn=4u wp=8u m=37 (sized there by the path rule,
* benches/sw_ron.sp). Drawn as layout/gain2_core.py's leaf gain2_tg37: 37 fingers of each device,
* the strips alternating A and B. Written for the leaf's LVS; gain2.sp still instantiates gain2_tg.
.subckt gain2_tg37 A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=37
XMP A CB B VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=37
.ends gain2_tg37
