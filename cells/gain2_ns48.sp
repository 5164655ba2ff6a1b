* gain2_ns48: gain2's R slot's ground switch to VICM (XRE_A, XRE_B), an NMOS switch at VICM at its
* one size: cells/gain2.sp's gain2_ns wn=48u. Drawn as layout/gain2_core.py's leaf gain2_ns48: 2
* fingers of 24u, the ground on their shared strip (LVS adds the fingers' widths; narrower fingers
* have less conductance per um in the kit's model). Written for the leaf's LVS; gain2.sp still
* instantiates gain2_ns.
.subckt gain2_ns48 A B C VSS
XMN A C B VSS sg13_lv_nmos w=48u l=0.13u as=16.32p ad=16.32p ps=96.68u pd=96.68u
.ends gain2_ns48
