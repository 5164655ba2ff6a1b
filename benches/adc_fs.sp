adc_fs: the whole modulator at the full-scale targets, from EN low (make fullscale, outside CI)
* The circuit and every bench source as in benches/adc_dc.sp (supplies and references through their
* source impedance, input through 500 ohm, CLK and EN as there); only the input differs. The input
* is vin_pre until t_step, then vin_diff (a 2 ns step): with t_step beyond the run it is a DC input
* (the DC targets at +-0.9 FS), with t_step inside it an overload and the recovery from it.
* The window of 256 cycles starts after VALID (about 7.2 us) for a DC input, and at t_rec, eight
* cycles after the step, for a recovery. scripts/fullscale.sh runs the cases and decimates each table with
* argent.decimator (--after t_rec, --target the ideal mean). +FS is +0.3 V at VIN (architecture).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* The sequencer as its gate-level netlist in d_cosim (cells/seq_cosim.sp; built by make seq).
.include $ROOT/cells/seq_cosim.sp
.include $ROOT/cells/gain2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/adc_top.sp

.param tclk=390.625n vcm={vdd/2}
* Defaults: a DC input at +0.9 FS; scripts/fullscale.sh sets each case's values (signoff sim --at).
.param vin_diff={0.9*0.3} vin_pre={0.9*0.3} t_step=1 t_rec=0
* t_rec: the recovery's window start (the script's t_step + 8 tclk); 0 for a DC input. The run ends
* two cycles after the window's 256 (.tran below), as adc_dc's does for a DC input.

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
* Input: vin_pre, then vin_diff from t_step, differential at VCM common mode, 500 ohm per side.
VINPS vinps 0 pwl(0 {vcm + vin_pre/2} {t_step} {vcm + vin_pre/2} {t_step + 2n} {vcm + vin_diff/2})
RINP vinps vinp 500
VINNS vinns 0 pwl(0 {vcm - vin_pre/2} {t_step} {vcm - vin_pre/2} {t_step + 2n} {vcm - vin_diff/2})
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
* The configuration's gear and reltol 1e-4, as in adc_dc.
.save v(en) v(clk) v(dout) v(valid) i(vdds)
* The 1 ns print step caps the time step, as in adc_dc (larger caps stop there).
.tran 1n {max(0.5u + 20*tclk, t_rec) + 256*tclk + 2*tclk}
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc_fs.data v(en) v(clk) v(dout) v(valid) i(vdds)
.endc
.end
