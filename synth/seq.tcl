# Synthesise the sequencer to the kit's standard cells (typical Liberty) and write
# the netlist as JSON for tools/netlist_spice.py, which writes build/seq/seq.spice.
# Run from the project root: yosys -c synth/seq.tcl
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq
yosys read_liberty -lib $lib
yosys read_slang rtl/seq.sv --top seq
yosys hierarchy -check -top seq
yosys synth -top seq -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
# Ports that share one net (ready and clk_en are one flop) get a buffer each, so that
# every port of the SPICE subcircuit is its own net.
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys tee -o build/seq/stat.txt stat -liberty $lib
yosys check -assert
yosys write_json build/seq/seq.json
yosys write_verilog -noattr build/seq/seq_netlist.v
