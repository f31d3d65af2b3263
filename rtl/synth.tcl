# ============================================================================
# synth.tcl -- sequencer onto the sg13g2 standard cells
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(SEQ_BUILD)

# ---- read ----
read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq
hierarchy -check -top seq

# ---- map ----
synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# ---- constants, port buffers ----
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge
check -assert -noinit -mapped
# Tcl's own rename shadows the Yosys command here.
yosys rename -enumerate -pattern cell% t:*

# ---- write ----
tee -o $out/seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/seq_netlist.v
write_json $out/seq.json
