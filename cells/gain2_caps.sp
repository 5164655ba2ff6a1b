* gain2_caps: gain2's four 6 pF capacitors, C1a, C1b (pair 1) and C2a, C2b (pair 2), as drawn
* (layout/gain2_core.py, leaf gain2_caps). Top plate first: the tops face the virtual grounds.
*
* Each capacitor is four separate 1.5 pF cap_cmim units (31.6 um square, 1.50 fF/um2) so that every
* unit draws its own mismatch; 6 pF keeps gain2's kT/C term at 5.1 uV in band (architecture, noise
* budget). The 16 units sit in a 4 x 4 common centroid, a Latin square (rows from the bottom):
*   C2b C2a C1b C1a
*   C1b C1a C2b C2a
*   C2a C2b C1a C1b
*   C1a C1b C2a C2b
* each capacitor once in every row and column, its four units point-symmetric about the centre.
* A ring of 20 dummy units surrounds them, both plates tied to the substrate through a ptap1: in
* the layout they are shorted dummies, which LVS drops, so they are not in this schematic.
* Routing: each unit's top reaches its net's TopMetal1 track in a vertical channel through a
* TopMetal2 stub, each bottom its net's Metal4 track in a horizontal channel through a Metal5 stub;
* tracks run from the headers to the unit they serve, mirrored units sit on mirrored tracks, so
* every net's tracks and stubs add up to the same length; grounded TopMetal1 shields line each
* top channel, pair 1's tracks run between pair 2's.
* caps_ratio on the extracted array (signoff/argent_delta_core.toml, tt, 2026-12-24; Magic's wiring,
* no mismatch): C1a 6.0222, C1b 6.0225, C2a 6.0226, C2b 6.0231 pF; |C1a/C1b - 1| 0.0037 %,
* |C2a/C2b - 1| 0.0086 %; each top's other capacitance (substrate, shields, dummies, other
* plates) 139.8, 139.0, 143.1, 140.8 fF (T1A, T1B, T2A, T2B). ss_cold and ff_hot move the four alike
* (6.620-6.621 and 5.424-5.425 pF; ratio errors at most 0.0078 and 0.0095 %).
.subckt gain2_caps T1A B1A T1B B1B T2A B2A T2B B2B
XC1A_1 T1A B1A cap_cmim w=31.6u l=31.6u
XC1A_2 T1A B1A cap_cmim w=31.6u l=31.6u
XC1A_3 T1A B1A cap_cmim w=31.6u l=31.6u
XC1A_4 T1A B1A cap_cmim w=31.6u l=31.6u
XC1B_1 T1B B1B cap_cmim w=31.6u l=31.6u
XC1B_2 T1B B1B cap_cmim w=31.6u l=31.6u
XC1B_3 T1B B1B cap_cmim w=31.6u l=31.6u
XC1B_4 T1B B1B cap_cmim w=31.6u l=31.6u
XC2A_1 T2A B2A cap_cmim w=31.6u l=31.6u
XC2A_2 T2A B2A cap_cmim w=31.6u l=31.6u
XC2A_3 T2A B2A cap_cmim w=31.6u l=31.6u
XC2A_4 T2A B2A cap_cmim w=31.6u l=31.6u
XC2B_1 T2B B2B cap_cmim w=31.6u l=31.6u
XC2B_2 T2B B2B cap_cmim w=31.6u l=31.6u
XC2B_3 T2B B2B cap_cmim w=31.6u l=31.6u
XC2B_4 T2B B2B cap_cmim w=31.6u l=31.6u
.ends gain2_caps
