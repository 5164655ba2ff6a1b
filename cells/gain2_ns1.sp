* gain2_ns1: gain2's RST hold's ground switch to VICM (XRST_A, XRST_B), an NMOS switch at VICM at
* its one size: cells/gain2.sp's gain2_ns wn=1u (a static hold, so a small device). Drawn as
* layout/gain2_core.py's leaf gain2_ns1: one finger. Written for the leaf's LVS; gain2.sp still
* instantiates gain2_ns.
.subckt gain2_ns1 A B C VSS
XMN A C B VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gain2_ns1
