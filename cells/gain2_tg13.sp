* gain2_tg13: gain2's input switch (XS1A_IN, XS1B_IN, XS2A_IN, XS2B_IN), a transmission gate at its
* one size: cells/gain2.sp's gain2_tg wn=5u wp=10u m=13 (sized there by the path rule,
* benches/sw_ron.sp). Drawn as layout/gain2_core.py's leaf gain2_tg13: 13 fingers of each device,
* the strips alternating A and B. Written for the leaf's LVS; gain2.sp still instantiates gain2_tg.
.subckt gain2_tg13 A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=13
XMP A CB B VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=13
.ends gain2_tg13
