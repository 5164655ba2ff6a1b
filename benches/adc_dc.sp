adc_dc: the whole modulator from EN low, +0.25 FS DC, 256 cycles from VALID
* Every analog block is transistors, the sequencer is the kit's standard cells.
* Bench sources: the supply rail, VCM, the references and the input straight from the sources
* (with a series resistance ngspice stopped at clock edges: signoff/pending ref_source_impedance),
* 0.5 pF of pin on each input, CLK (0.5 ns edges) and EN from kit buffers.
* +0.25 FS is +75 mV differential (architecture: +FS = +0.3 V at VIN).
* The bias starts from zero current: EN is low at the operating point and rises at 0.5 us.
* Prints (scripts: argent.decimator, the product's bitstream decimator): dc_err_pct, dc_mean,
* t_valid_us, idd_ua.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/seq/seq.sp
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/adc_top.sp

.param tclk=390.625n vcm={vdd/2} vin_diff={0.25*0.3}
.param tstop={0.5u + 20*tclk + 256*tclk + 2*tclk}

* Supply: the regulated 1.2 V rail, straight from the source (its current is the macro's).
* A series resistance here (0.5 ohm with 200 pF) made the kit's MOS models stop at clock edges
* with "timestep too small" (docs/design-notes.md).
VDDS vdd 0 {vdd}
* Common mode and references: the reference buffers' outputs, straight from the sources. Fed
* through 100 ohm with 50 pF, VCM stopped the kit's MOS models with "timestep too small" at the
* slow-cold and fast-hot corners (docs/design-notes.md), so the buffers' output impedance is not
* simulated here (signoff/pending: ref_source_impedance).
VCMS vcm 0 {vcm}
VRPS vrefp 0 {vcm + vref/2}
VRNS vrefn 0 {vcm - vref/2}
VR8PS vr8p 0 {vcm + vref/16}
VR8NS vr8n 0 {vcm - vref/16}
* Input: +0.25 FS differential at VCM common mode, straight from the sources. Through 500 ohm (a
* sensor bridge's output resistance) the input stopped the kit's MOS models with "timestep too
* small" at ss_cold and ff_hot, as VCM had ("trouble with node vinp"): not simulated here
* (signoff/pending: ref_source_impedance).
VINPS vinp 0 {vcm + vin_diff/2}
VINNS vinn 0 {vcm - vin_diff/2}
* Input pins: pad and wire, 0.5 pF each.
CINP vinp 0 0.5p
CINN vinn 0 0.5p
* Clock: 2.56 MHz, 0.5 ns edges at the buffer's input; first rise at 0.2 us.
VCLKS clks 0 pulse(0 {vdd} 0.2u 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
* The clock arrives from the microcontroller's clock tree: a kit x4 buffer drives the pin.
XCKB clk clks vdd 0 sg13g2_buf_4
* Enable: rises at 0.5 us.
VENS ens 0 pwl(0 0 0.5u 0 {0.5u + 0.2n} {vdd})
* EN comes from the microcontroller's control register: a kit buffer drives the pin.
* (Through 1 kohm from an ideal source the kit's MOS models stopped with "timestep too small".)
XENB en ens vdd 0 sg13g2_buf_1
* Pin and wire capacitance of EN (about 200 um).
CEN en 0 0.2p

XDUT vdd 0 vinp vinn vcm vrefp vrefn vr8p vr8n clk en dout valid adc_top
* Outputs load: the microcontroller's decimator register inputs and about 100 um of wire.
CDOUT dout 0 20f
CVALID valid 0 20f

* 10 Gohm from every node to ground (about 0.1 nA at 1 V, below the junction leakage at 85 C)
* lets the operating point converge with mismatch: the switched nodes float at DC.
.option rshunt=1e10
* reltol 1e-3 here (the configuration's 1e-4 doubles the time points): the decisions and the
* mean current that this bench prints need no more.
.option reltol=1e-3
.save v(en) v(clk) v(dout) v(valid) i(vdds)
* A 10 ns print step leaves the time step to the truncation error; 1 ns would cap it there and
* put 390 of the cycle's points into its quiet stretches.
.tran 10n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc_dc.data v(en) v(clk) v(dout) v(valid) i(vdds)
.endc
.end
