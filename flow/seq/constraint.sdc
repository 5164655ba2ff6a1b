# seq: the wake-up sequencer's constraints, read by the flow and by scripts/seq_sta.tcl.
current_design seq

# CLK: the modulator's clock, 2.56 MHz. Its edges, from the microcontroller, are taken at 1 ns.
set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports CLK]
set_input_transition 1.0 [get_ports {CLK EN}]

# EN is asynchronous to CLK: it resets every register at once, and its release is synchronised
# (sync1, sync2). At release the other registers hold their value, since nothing moves until sync2
# rises two edges later, and a metastable sync1 settles through sync2. So no recovery or removal
# check from EN to any register binds: EN starts no timed path.
set_false_path -from [get_ports EN]

# RST and VALID drive the stages' static reset switches (a local inverter in each block) and the
# microcontroller's VALID input. They must settle within CLK's high half, before phase 2 starts at
# CLK's fall, so a stage leaves reset at a phase boundary: an output delay of half the period. The
# level inputs have no hold window: -min 0.
set_output_delay [expr {$clk_period / 2.0}] -max -clock clk [get_ports {RST VALID}]
set_output_delay 0.0 -min -clock clk [get_ports {RST VALID}]
# The wire to the analog blocks and their inverters' gates, about 30 fF.
set_load 0.03 [get_ports {RST VALID}]

# The specification's 5 % derate, on cells and nets, clock and data paths, at each corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
