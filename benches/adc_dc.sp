adc_dc: the whole modulator from EN low, +0.25 FS DC, 256 cycles from VALID
* Every analog block is transistors; the sequencer runs as its gate-level netlist in d_cosim
* (Icarus), its outputs through kit buffer cells.
* Bench sources: supplies and references through a realistic source impedance, the input through
* 500 ohm (a sensor bridge's output resistance), CLK with 0.5 ns edges through 50 ohm, EN with 2 ns
* edges through 1 kohm. +0.25 FS is +75 mV differential (architecture: +FS = +0.3 V at VIN).
* The bias starts from zero current: EN is low at the operating point and rises at 0.5 us.
* Run by argent/adc_dc.py (bench adc_dc, a command): the table this deck writes goes through
* argent.decimator, the product's bitstream decimator (dc_err_pct, dc_mean, t_valid_us, idd_ua), and
* the model's block decks run beside it (dc_mean_model, dc_agree_pct).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* The sequencer as its gate-level netlist in d_cosim (cells/seq_cosim.sp; built by make seq).
.include $ROOT/cells/seq_cosim.sp
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/adc_top.sp

.param tclk=390.625n vcm={vdd/2} vin_diff={0.25*0.3}
.param tstop={0.5u + 20*tclk + 256*tclk + 2*tclk}

* Supply: 0.5 ohm of package and grid; its current is measured at VDDS.
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
* The microcontroller's supply grid around the macro: 200 pF of decoupling.
CVDD vdd 0 200p
* Common mode and references from a reference buffer: 100 ohm output resistance, 50 pF decoupling.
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
* Input: +0.25 FS differential at VCM common mode, 500 ohm per side.
VINPS vinps 0 {vcm + vin_diff/2}
RINP vinps vinp 500
VINNS vinns 0 {vcm - vin_diff/2}
RINN vinns vinn 500
* Input pins: pad and wire, 0.5 pF each.
CINP vinp 0 0.5p
CINN vinn 0 0.5p
* Clock: 2.56 MHz, 0.5 ns edges, 50 ohm driver; first rise at 0.2 us.
VCLKS clks 0 pulse(0 {vdd} 0.2u 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
RCLK clks clk 50
* Enable: rises at 0.5 us with 2 ns edges through 1 kohm.
VENS ens 0 pwl(0 0 0.5u 0 {0.5u + 2n} {vdd})
REN ens en 1k
* Pin and wire capacitance of EN (the microcontroller's register output and about 200 um).
CEN en 0 0.2p

XDUT vdd 0 vinp vinn vcm vrefp vrefn vr8p vr8n clk en dout valid adc_top
* Outputs load: the microcontroller's decimator register inputs and about 100 um of wire.
CDOUT dout 0 20f
CVALID valid 0 20f

* 10 Gohm from every node to ground (about 0.1 nA at 1 V, below the junction leakage at 85 C)
* lets the operating point converge with mismatch: the switched nodes float at DC.
.option rshunt=1e10
* The configuration's gear and reltol 1e-4 stay: with reltol 1e-3 the kit's MOS models stopped at
* clock edges with "timestep too small" (docs/design-notes.md). This is the slowest bench
* (docs/results.md, Whole circuit).
.save v(en) v(clk) v(dout) v(valid) i(vdds)
* The 1 ns print step caps the time step (ngspice's default maximum step is the print step). Larger
* caps stop: 10 ns and 100 ns at 3.325 us in 12 us cuts, and 5 ns at 33.01 us at ff_hot in CI's run
* of commit 91dc6d2, each on a CLK rise with "timestep too small" and no cause named
* (docs/design-notes.md, Simulation).
.tran 1n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc_dc.data v(en) v(clk) v(dout) v(valid) i(vdds)
.endc
.end
