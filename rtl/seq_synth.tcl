# Synthesis of the wake-up sequencer to the kit's sg13g2 standard cells (typical, 1.2 V, 25 C).
# Run from the project's root: TMPDIR=/tmp yosys -q -c rtl/seq_synth.tcl
# Writes build/seq/seq.json (for scripts/yosys2spice.py) and build/seq/seq_syn.v.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq

read_liberty -lib $lib
read_slang rtl/seq.sv
hierarchy -check -top seq
synth -top seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# constants from tie cells, one per polarity; every tie output drives a net
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr build/seq/seq_syn.v
write_json build/seq/seq.json
