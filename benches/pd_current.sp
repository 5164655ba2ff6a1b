pd_current: power-down current of the whole macro after EN falls, clock held high, then low
* The macro converts for 8 cycles (EN rises at 0.1 us from a zero-current start), EN falls at
* 3.4 us, CLK stays high until 6 us and low after it. Each window's figure is the mean VDD current
* plus the magnitudes of the mean currents drawn from VCM, the four references and both inputs
* (a path from any of them would show here, not in VDD). ipd_ua is the larger of the two windows.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/seq/seq.sp
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/adc_top.sp

.param tclk=390.625n vcm={vdd/2} vin_diff={0.25*0.3}
.param t0=0.2u ten_off=3.4u tclk_low=6.0u tstop=8.2u

* Supply: 0.5 ohm of package and grid; its current is measured at VDDS.
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
* The microcontroller's supply grid around the macro: 200 pF of decoupling.
CVDD vdd 0 200p
* Common mode and references from a reference buffer: 100 ohm output resistance, 50 pF decoupling.
* Each window's mean current is read at the ideal source behind the resistance (the decoupling
* capacitor's mean current is zero in a steady window).
VCMS vcms 0 {vcm}
RCM vcms vcm 100
CCM vcm 0 50p
VRPS vrps 0 {vcm + vref/2}
RRP vrps vrefp 100
CRP vrefp 0 50p
VRNS vrns 0 {vcm - vref/2}
RRN vrns vrefn 100
CRN vrefn 0 50p
VR8PS vr8ps 0 {vcm + vref/16}
RR8P vr8ps vr8p 100
CR8P vr8p 0 50p
VR8NS vr8ns 0 {vcm - vref/16}
RR8N vr8ns vr8n 100
CR8N vr8n 0 50p
VINPS vinps 0 {vcm + vin_diff/2}
RINP vinps vinp 500
VINNS vinns 0 {vcm - vin_diff/2}
RINN vinns vinn 500
* Input pins: pad and wire, 0.5 pF each.
CINP vinp 0 0.5p
CINN vinn 0 0.5p
* Clock: eight cycles from t0, then high from the rise at t0 + 8 T (about 3.33 us), low from
* tclk_low; 0.5 ns edges through 50 ohm.
VCLKS clks 0 pwl(0 0 {t0} 0 {t0+0.5n} {vdd}
+ {t0+0.5*tclk} {vdd} {t0+0.5*tclk+0.5n} 0 {t0+1*tclk} 0 {t0+1*tclk+0.5n} {vdd}
+ {t0+1.5*tclk} {vdd} {t0+1.5*tclk+0.5n} 0 {t0+2*tclk} 0 {t0+2*tclk+0.5n} {vdd}
+ {t0+2.5*tclk} {vdd} {t0+2.5*tclk+0.5n} 0 {t0+3*tclk} 0 {t0+3*tclk+0.5n} {vdd}
+ {t0+3.5*tclk} {vdd} {t0+3.5*tclk+0.5n} 0 {t0+4*tclk} 0 {t0+4*tclk+0.5n} {vdd}
+ {t0+4.5*tclk} {vdd} {t0+4.5*tclk+0.5n} 0 {t0+5*tclk} 0 {t0+5*tclk+0.5n} {vdd}
+ {t0+5.5*tclk} {vdd} {t0+5.5*tclk+0.5n} 0 {t0+6*tclk} 0 {t0+6*tclk+0.5n} {vdd}
+ {t0+6.5*tclk} {vdd} {t0+6.5*tclk+0.5n} 0 {t0+7*tclk} 0 {t0+7*tclk+0.5n} {vdd}
+ {t0+7.5*tclk} {vdd} {t0+7.5*tclk+0.5n} 0 {t0+8*tclk} 0 {t0+8*tclk+0.5n} {vdd}
+ {tclk_low} {vdd} {tclk_low+0.5n} 0)
RCLK clks clk 50
VENS ens 0 pwl(0 0 0.1u 0 0.102u {vdd} {ten_off} {vdd} {ten_off+2n} 0)
* EN from the microcontroller's control register: 2 ns edges through 1 kohm.
REN ens en 1k
* Pin and wire capacitance of EN (about 200 um).
CEN en 0 0.2p

XDUT vdd 0 vinp vinn vcm vrefp vrefn vr8p vr8n clk en dout valid adc_top
CDOUT dout 0 20f
CVALID valid 0 20f

* 10 Gohm from every node to ground (about 0.1 nA at 1 V, below the junction leakage at 85 C)
* lets the operating point converge with mismatch: the switched nodes float at DC.
.option rshunt=1e10
* The configuration's gear and reltol 1e-4 stay: with reltol 1e-3 (either integration method)
* the kit's MOS models stopped at clock edges with "timestep too small" (docs/design-notes.md).
.save i(vdds) i(vcms) i(vrps) i(vrns) i(vr8ps) i(vr8ns) i(vinps) i(vinns) v(en)
* The 1 ns step caps the time step: with a 2 ns or 10 ns cap the kit's MOS models stopped at
* clock edges with "timestep too small" (docs/design-notes.md).
.tran 1n {tstop}
.control
run
* Windows: 1 us to 2 us after each change, long after the bias lines have collapsed.
* h: clock held high (4.4 to 5.4 us); l: clock held low (7.0 to 8.0 us).
meas tran idd_h avg i(vdds) from=4.4u to=5.4u
meas tran icm_h avg i(vcms) from=4.4u to=5.4u
meas tran irp_h avg i(vrps) from=4.4u to=5.4u
meas tran irn_h avg i(vrns) from=4.4u to=5.4u
meas tran ir8p_h avg i(vr8ps) from=4.4u to=5.4u
meas tran ir8n_h avg i(vr8ns) from=4.4u to=5.4u
meas tran iinp_h avg i(vinps) from=4.4u to=5.4u
meas tran iinn_h avg i(vinns) from=4.4u to=5.4u
let isum_h = -idd_h + abs(icm_h) + abs(irp_h) + abs(irn_h) + abs(ir8p_h) + abs(ir8n_h) + abs(iinp_h) + abs(iinn_h)
meas tran idd_l avg i(vdds) from=7.0u to=8.0u
meas tran icm_l avg i(vcms) from=7.0u to=8.0u
meas tran irp_l avg i(vrps) from=7.0u to=8.0u
meas tran irn_l avg i(vrns) from=7.0u to=8.0u
meas tran ir8p_l avg i(vr8ps) from=7.0u to=8.0u
meas tran ir8n_l avg i(vr8ns) from=7.0u to=8.0u
meas tran iinp_l avg i(vinps) from=7.0u to=8.0u
meas tran iinn_l avg i(vinns) from=7.0u to=8.0u
let isum_l = -idd_l + abs(icm_l) + abs(irp_l) + abs(irn_l) + abs(ir8p_l) + abs(ir8n_l) + abs(iinp_l) + abs(iinn_l)
let ipd_clk_high_ua = 1e6*isum_h
let ipd_clk_low_ua = 1e6*isum_l
let idd_clk_high_ua = -1e6*idd_h
let idd_clk_low_ua = -1e6*idd_l
let ipd_ua = ipd_clk_high_ua
if ipd_clk_low_ua > ipd_clk_high_ua
  let ipd_ua = ipd_clk_low_ua
end
echo "ipd_clk_high_ua = $&ipd_clk_high_ua"
echo "ipd_clk_low_ua = $&ipd_clk_low_ua"
echo "idd_clk_high_ua = $&idd_clk_high_ua"
echo "idd_clk_low_ua = $&idd_clk_low_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
