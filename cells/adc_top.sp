* adc_top: Argent-Delta, the whole modulator one level above its blocks.
*
* VIN -> gain2 (x2; input crossed in cycle B) -> U -> int1 (1/16, DAC vref; U crossed in cycle B) -> X1 -> int2 (x2, DAC vref/8) -> X2 -> comp -> D.
* EN powers every block down at once (PD = not EN) and resets the sequencer, the clock generator's
* A/B toggle and the comparator; the sequencer holds the stages in reset (RST) for 8 cycles after
* EN is synchronised and raises VALID at 16. References and VCM come from outside.
* Includes: gain2, int1, int2 (this folder) and one view of the sequencer (build/seq/seq.sp, kit
* transistor cells, or cells/seq_cosim.sp, the gate-level netlist in d_cosim), chosen by the bench.

.subckt adc_top VDD VSS VINP VINN VCM VREFP VREFN VR8P VR8N CLK EN DOUT VALID

* Power-down line for every OTA and CMFB; the comparator is released with the stages (EN = not RST).
XPDI PD EN VDD VSS sg13g2_inv_2
XRSTI RSTB RST VDD VSS sg13g2_inv_1

XBIAS VDD VSS EN IBG2 IBI1 IBI2 VICM bias
XSEQ VDD VSS CLK EN RST VALID seq
XCLK VDD VSS CLK EN D DB RE R RB S1 S1B S2 S2B F1 F1B F2 F2B V1 V1B V2 V2B T1 T2
+ Q1 Q1B Q1E Q2 Q2B Q2E DP DPB DN DNB clkgen

XG2 VDD VSS VINP VINN UP UN VCM VICM IBG2 PD RST RE R RB S1 S1B S2 S2B F1 F1B F2 F2B
+ V1 V1B V2 V2B T1 T2 Q1 Q1B Q2 Q2B gain2
XI1 VDD VSS UP UN X1P X1N VREFP VREFN VCM VICM IBI1 PD RST Q1 Q1B Q1E Q2 Q2B Q2E
+ F1 F1B F2 F2B DP DPB DN DNB int1
XI2 VDD VSS X1P X1N X2P X2N VR8P VR8N VCM VICM IBI2 PD RST Q1 Q1B Q1E Q2 Q2B Q2E
+ DP DPB DN DNB int2
XCMP VDD VSS X2P X2N Q2 RSTB D DB comp

* Output buffer: the bitstream leaves the macro through a kit buffer (isolates the latch from the pin).
XDOB DOUT D VDD VSS sg13g2_buf_2

* Estimated wire loads on the long digital nets: the DAC lines run to both integrators (about
* 300 um, 40 fF), CLK to the sequencer and clock generator (about 200 um, 30 fF).
XWDP DP VSS cap_cmim w=5.16u l=5.16u
XWDN DN VSS cap_cmim w=5.16u l=5.16u
XWCK CLK VSS cap_cmim w=4.47u l=4.47u
.ends adc_top
