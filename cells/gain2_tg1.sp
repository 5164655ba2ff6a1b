* gain2_tg1: gain2's RST hold's output switch to VCM (XRST_P, XRST_N), a transmission gate at its
* one size: cells/gain2.sp's gain2_tg wn=1u wp=2u m=1 (a static hold, so small devices). Drawn as
* layout/gain2_core.py's leaf gain2_tg1: one finger of each device. Written for the leaf's LVS;
* gain2.sp still instantiates gain2_tg.
.subckt gain2_tg1 A B C CB VDD VSS
XMN A C B VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP A CB B VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends gain2_tg1
