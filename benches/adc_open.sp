adc_open: the whole modulator with its loop opened at D, +0.25 FS DC, D forced to a mean of +0.25
* The smallest own check that stands in for the whole-circuit rows while the closed-loop run
* (adc_dc) stops in ngspice (signoff/pending). Every block of adc_top is here as transistors and
* the sequencer as its gate-level netlist in d_cosim, with adc_dc's sources, from EN low and the
* bias at zero; only the comparator's decision is replaced: D and DB come from a repeating
* 8-cycle pattern (+ + - + - + + -, mean exactly +0.25) through kit cells, changing 10 ns after
* CLK's fall as the comparator's SR latch does. The comparator still strobes X2 (its outputs drive
* a load like clkgen's D inputs).
* int1 takes U and the DAC level on one capacitor, x1 += (Cs1/Cf1)(U - vref*d) per cycle (cells/
* int1.sp), so with the loop closed the bitstream's mean is the d that holds X1 still. With d's
* mean forced to 0.25, X1 drifts by (Cs1/Cf1)(U_eff - 0.25 vref) per cycle, and the closed loop's
* DC mean is 0.25 + (Cf1/Cs1) drift / vref. The drift is read at the middle of CLK low, 32 cycles
* (four whole patterns) apart, from the second cycle after VALID. It holds gain2's gain and
* offset, int1's charge injection and the DAC levels; int2 and the comparator set no DC term in a
* second-order loop (their offsets are divided by int1's gain). int1's leak differs from the
* closed loop's by about 20 mV of X1 mean times 1/A1 a cycle: below 0.05 % FS.
* Prints dco_mean, dco_err_pct = 100 |dco_mean - 0.25| (% FS), t_valid_us (EN's rise to VALID),
* idd_ua (mean VDD current over the 32 cycles), x1_span_mv (X1's range over the 33 reading
* instants).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/seq_cosim.sp
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp

.param tclk=390.625n vcm={vdd/2} vin_diff={0.25*0.3} cf1_cs1=16
.param tstop={0.5u + 22*tclk + 34*tclk}

* Sources as in adc_dc.
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
CVDD vdd 0 200p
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
CINP vinp 0 0.5p
CINN vinn 0 0.5p
VCLKS clks 0 pulse(0 {vdd} 0.2u 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
RCLK clks clk 50
VENS ens 0 pwl(0 0 0.5u 0 {0.5u + 2n} {vdd})
REN ens en 1k
CEN en 0 0.2p

* The forced decision: + + - + - + + - from 10 ns after a CLK fall, repeating every 8 cycles.
VDS ds 0 pwl(0 0 1n {vdd} {tclk} {vdd} {tclk+1n} {vdd} {2*tclk} {vdd} {2*tclk+1n} 0
+ {3*tclk} 0 {3*tclk+1n} {vdd} {4*tclk} {vdd} {4*tclk+1n} 0 {5*tclk} 0 {5*tclk+1n} {vdd}
+ {6*tclk} {vdd} {6*tclk+1n} {vdd} {7*tclk} {vdd} {7*tclk+1n} 0 {8*tclk} 0)
+ r=0 td={0.2u + tclk/2 + 10n}
XDDB d ds vdd 0 sg13g2_buf_1
XDBI db d vdd 0 sg13g2_inv_1

* adc_top's wiring, with the comparator's outputs on their own load.
XPDI pd en vdd 0 sg13g2_inv_2
XRSTI rstb rst vdd 0 sg13g2_inv_1
XBIAS vdd 0 en ibg2 ibi1 ibi2 vicm bias
XSEQ vdd 0 clk en rst valid seq
XCLK vdd 0 clk en d db re r rb s1 s1b s2 s2b f1 f1b f2 f2b v1 v1b v2 v2b t1 t2
+ q1 q1b q1e q2 q2b q2e dp dpb dn dnb clkgen
XG2 vdd 0 vinp vinn up un vcm vicm ibg2 pd rst re r rb s1 s1b s2 s2b f1 f1b f2 f2b
+ v1 v1b v2 v2b t1 t2 q1 q1b q2 q2b gain2
XI1 vdd 0 up un x1p x1n vrefp vrefn vcm vicm ibi1 pd rst q1 q1b q1e q2 q2b q2e
+ dp dpb dn dnb int1
XI2 vdd 0 x1p x1n x2p x2n vr8p vr8n vcm vicm ibi2 pd rst q1 q1b q1e q2 q2b q2e
+ dp dpb dn dnb int2
XCMP vdd 0 x2p x2n q2 rstb dc dcb comp
* The comparator's load: clkgen's D inputs and the output buffer (about 10 fF each side).
XCLD dc 0 cap_cmim w=2.6u l=2.6u
XCLDB dcb 0 cap_cmim w=2.6u l=2.6u
XWDP dp 0 cap_cmim w=5.16u l=5.16u
XWDN dn 0 cap_cmim w=5.16u l=5.16u
XWCK clk 0 cap_cmim w=4.47u l=4.47u
CVALID valid 0 20f

.option rshunt=1e10
.save v(clk) v(valid) v(x1p) v(x1n) v(x2p) v(x2n) i(vdds)
.csparam vsup={vdd}
.csparam tper={tclk}
.csparam vrefc={vref}
.csparam ratio={cf1_cs1}
* adc_dc's step cap (1 ns) and the configuration's gear and reltol 1e-4.
.tran 1n {tstop}
.control
run
let half = vsup/2
let x1 = v(x1p) - v(x1n)
meas tran tvr when v(valid)=$&half rise=1
let t_valid_us = (tvr - 0.5e-6)*1e6
let k0 = ceil((tvr - 0.2e-6)/tper) + 1
let ta = 0.2e-6 + k0*tper + 0.75*tper
let tb = ta + 32*tper
meas tran x1a find x1 at=$&ta
meas tran x1b find x1 at=$&tb
* X1 at each of the 33 reading instants (its range between them includes phase 1's DAC kick).
let x1max = x1a
let x1min = x1a
let k = 1
while k le 32
  let tk = ta + k*tper
  meas tran x1k find x1 at=$&tk
  if x1k gt x1max
    let x1max = x1k
  end
  if x1k lt x1min
    let x1min = x1k
  end
  unlet x1k
  let k = k + 1
end
meas tran iavg avg i(vdds) from=$&ta to=$&tb
let drift = (x1b - x1a)/32
let dco_mean = 0.25 + ratio*drift/vrefc
let dco_err_pct = 100*abs(dco_mean - 0.25)
let idd_ua = -1e6*iavg
let x1_span_mv = 1000*(x1max - x1min)
let x1_drift_uv = 1e6*drift
echo "dco_mean = $&dco_mean"
echo "dco_err_pct = $&dco_err_pct"
echo "x1_drift_uv = $&x1_drift_uv"
echo "t_valid_us = $&t_valid_us"
echo "idd_ua = $&idd_ua"
echo "x1_span_mv = $&x1_span_mv"
.endc
.end
