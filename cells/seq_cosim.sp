* seq (gate-level view): the wake-up sequencer as its synthesised netlist, run in Icarus inside
* the ngspice run through XSPICE d_cosim.
*
* The same subcircuit name and ports as the transistor view (build/seq/seq.sp, kit cells from
* scripts/yosys2spice.py); a bench includes one of the two. This view is the one in the
* whole-circuit run (adc_dc): it takes the sequencer's 302 MOS out of the Newton matrix, where half
* of the first circuit's diverging iterations sat (docs/design-notes.md). The logic is the gate
* netlist Yosys wrote (build/seq/seq_syn.v) on the kit's cell functions with zero delay
* (scripts/icarus_cells.py), compiled by `make seq` to build/seq/seq.vvp.
* The outputs reach the analog blocks through kit buffer cells, so every analog gate sees a real
* driver; the inputs see the cells' pin capacitance as small cmim loads.
* Not in this view: the cells' leakage and the flip-flops' clock-pin current (pd_current keeps
* the transistor view for the leakage).

.subckt seq VDD VSS CLK EN RST VALID
* One threshold at half the supply, where a CMOS input switches. A band between two thresholds
* hands Verilog an unknown on each edge that lands a time point inside it, and the kit's
* flip-flop primitives turn an edge through unknown into an unknown output (seen: RST and VALID
* unknown from the first CLK rise after EN, with 40 % and 60 %).
AIN [CLK EN] [clk_d en_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
* Port order as in rtl/seq.sv: inputs CLK EN, outputs RST VALID.
ASEQ [clk_d en_d] [rst_d valid_d] null seq_vlog
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
* The flip-flops' output edges: 0.3 ns, about a dfrbpq_1 into its load.
AOUT [rst_d valid_d] [rst_q valid_q] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
* RST fans out to every reset switch of the three stages (about 40 gates and 300 um): a buf_4.
XBR RST rst_q VDD VSS sg13g2_buf_4
XBV VALID valid_q VDD VSS sg13g2_buf_1
* Pin loads: seven flip-flop clock pins (about 2 fF each) on CLK, seven reset pins on EN.
XCCK CLK VSS cap_cmim w=3.4u l=3.4u
XCEN EN VSS cap_cmim w=3.4u l=3.4u
.ends seq
