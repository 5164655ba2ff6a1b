gain_ab: gain2 with its clock generator, loaded by int1 with D toggling as in the loop, +-0.9 FS
* The stage's gain in cycle A (pair 1 samples and flips) and cycle B (pair 2), each measured as a
* chord between +0.9 FS and -0.9 FS (VID = +-0.27 V, U = +-0.54 V): the sampled input at the end of
* the sampling phase against the output where int1 samples it, at the end of phase 2.
* Load: int1 as in the modulator, with its DAC driven by a comparator on int1's own output, so that
* Cs1 arrives charged to VREF+-(D) each phase 2 and D toggles with the loop's mean (a first-order
* loop around int1 keeps X1 inside its swing).
* Bias: the bias block, started from zero by EN. RST releases the stages after the bias settles.
* Prints gain_a, gain_b, gain_err_pct = 100 |(gain_a + gain_b)/4 - 1|, and the virtual grounds'
* common mode: its step from the end of phase 1 to the end of phase 2 (vgcm_step_mv) and its offset
* from VICM at the end of phase 2 (vgcm_off_mv), in the last A cycle at +0.9 FS.
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp

.param tclk=390.625n vcm={vdd/2} vfs=0.3
.param tsw={0.2u + 20*tclk} tstop={0.2u + 34*tclk}

* Supply: the regulated 1.2 V rail, straight from the source (its current is the macro's).
* A series resistance here (0.5 ohm with 200 pF) made the kit's MOS models stop at clock edges
* with "timestep too small" (docs/design-notes.md).
VDDS vdd 0 {vdd}
* Common mode and references: the reference buffers' outputs, straight from the sources. Fed
* through 100 ohm with 50 pF, VCM stopped the kit's MOS models with "timestep too small"
* (docs/design-notes.md); the buffers' output impedance is not simulated (signoff/pending:
* ref_source_impedance).
VCMS vcm 0 {vcm}
VRPS vrefp 0 {vcm + vref/2}
VRNS vrefn 0 {vcm - vref/2}
* Input: +0.9 FS until tsw (the start of cycle 20, inside the R slot), then -0.9 FS; 10 ns edges.
VINPS vinps 0 pwl(0 {vcm + 0.45*vfs} {tsw} {vcm + 0.45*vfs} {tsw + 10n} {vcm - 0.45*vfs})
RINP vinps vinp 500
VINNS vinns 0 pwl(0 {vcm - 0.45*vfs} {tsw} {vcm - 0.45*vfs} {tsw + 10n} {vcm + 0.45*vfs})
RINN vinns vinn 500
VCLKS clks 0 pulse(0 {vdd} 0.2u 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
RCLK clks clk 50
VENS ens 0 pwl(0 0 0.1u 0 0.102u {vdd})
* EN comes from the microcontroller's control register: a kit buffer drives the pin.
* (Through 1 kohm from an ideal source the kit's MOS models stopped with "timestep too small".)
XENB en ens vdd 0 sg13g2_buf_1
* Pin and wire capacitance of EN (about 200 um).
CEN en 0 0.2p
* RST: high until cycle 6 (bias settled), then released through a kit buffer, as the sequencer would.
VRSTS rsts 0 pwl(0 {vdd} {0.2u + 6*tclk} {vdd} {0.2u + 6*tclk + 2n} 0)
* The sequencer's flip-flop output: a kit buffer drives RST, as in the circuit.
XRSTB rst rsts vdd 0 sg13g2_buf_1
XPDI pd en vdd 0 sg13g2_inv_2
XENI rstb rst vdd 0 sg13g2_inv_1

XBIAS vdd 0 en ibg2 ibi1 ibi2 vicm bias
* IBI2 is loaded by a PMOS diode as an OTA's IB input would be.
XMIB2 ibi2 ibi2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCLK vdd 0 clk en d db re r rb s1 s1b s2 s2b f1 f1b f2 f2b v1 v1b v2 v2b t1 t2
+ q1 q1b q1e q2 q2b q2e dp dpb dn dnb clkgen
XG2 vdd 0 vinp vinn up un vcm vicm ibg2 pd rst re r rb s1 s1b s2 s2b f1 f1b f2 f2b
+ v1 v1b v2 v2b t1 t2 q1 q1b q2 q2b gain2
XI1 vdd 0 up un x1p x1n vrefp vrefn vcm vicm ibi1 pd rst q1 q1b q1e q2 q2b q2e
+ dp dpb dn dnb int1
XCMP vdd 0 x1p x1n q2 rstb d db comp

* 10 Gohm from every node to ground (about 0.1 nA at 1 V, below the junction leakage at 85 C)
* lets the operating point converge with mismatch: the switched nodes float at DC.
.option rshunt=1e10
.save v(vinp) v(vinn) v(up) v(un) v(s1) v(s2) v(f1) v(f2) v(xg2.g2a) v(xg2.g2b) v(vicm)
.csparam vsup={vdd}
.csparam tsw_c={tsw}
* The 1 ns step caps the time step: with a 2 ns or 10 ns cap the kit's MOS models stopped at
* clock edges with "timestep too small" (docs/design-notes.md).
.tran 1n {tstop}
.control
run
let half = vsup/2
let vid = v(vinp) - v(vinn)
let u = v(up) - v(un)
let vgcm = (v(xg2.g2a) + v(xg2.g2b))/2
meas tran vid_ap find vid when v(s1)=$&half fall=last to=$&tsw_c
meas tran u_ap find u when v(f1)=$&half fall=last to=$&tsw_c
meas tran vid_bp find vid when v(s2)=$&half fall=last to=$&tsw_c
meas tran u_bp find u when v(f2)=$&half fall=last to=$&tsw_c
meas tran vid_an find vid when v(s1)=$&half fall=last
meas tran u_an find u when v(f1)=$&half fall=last
meas tran vid_bn find vid when v(s2)=$&half fall=last
meas tran u_bn find u when v(f2)=$&half fall=last
meas tran cm1 find vgcm when v(s1)=$&half fall=last to=$&tsw_c
meas tran cm2 find vgcm when v(f1)=$&half fall=last to=$&tsw_c
meas tran vicm_at find v(vicm) when v(f1)=$&half fall=last to=$&tsw_c
let gain_a = (u_ap - u_an)/(vid_ap - vid_an)
let gain_b = (u_bp - u_bn)/(vid_bp - vid_bn)
let gain_err_pct = 100*abs((gain_a + gain_b)/4 - 1)
let vgcm_step_mv = 1000*(cm2 - cm1)
let vgcm_off_mv = 1000*(cm2 - vicm_at)
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "gain_err_pct = $&gain_err_pct"
echo "vgcm_step_mv = $&vgcm_step_mv"
echo "vgcm_off_mv = $&vgcm_off_mv"
.endc
.end
