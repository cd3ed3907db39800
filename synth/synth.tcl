# ==============================================================================
# synth.tcl -- Yosys synthesis of sar_logic onto sg13g2_stdcell
# ==============================================================================
# Run from the repository root: yosys -q -c synth/synth.tcl

yosys -import

# ABC stalls when TMPDIR is a long path
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set sources [lsort [glob rtl/*.sv]]

file mkdir build

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang {*}$sources
hierarchy -check -top sar_logic

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

synth -top sar_logic -flatten
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

check -assert -noinit

# Size limit, and the kit cells the RTL instantiates must survive
select -assert-max 150 t:sg13g2_*
select -assert-count 12 t:sg13g2_lgcp_1
select -assert-count 1 t:sg13g2_nor4_1 n:sample_decode %i
select -assert-count 1 t:sg13g2_nor3_1 n:launch_gate %i
select -assert-count 1 t:sg13g2_nor2b_1 n:pin_gate %i
tee -o build/sar_logic_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/sar_logic.v
