* gain2_ns24: gain2's top switch (XT1A_OW, XT1A_X and the other six), an NMOS switch at VICM at its
* one size: cells/gain2.sp's gain2_ns wn=24u. Drawn as layout/gain2_core.py's leaf gain2_ns24: one
* finger of 24u, as this device (narrower fingers have less conductance per um in the kit's model).
* Written for the leaf's LVS; gain2.sp still instantiates gain2_ns.
.subckt gain2_ns24 A B C VSS
XMN A C B VSS sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
.ends gain2_ns24
