# ==============================================================================
# cells.tcl    Yosys synthesis of the decoder and logic for cell counts
# ==============================================================================

yosys -import

set top     $::env(SYN_TOP)
set block   $::env(SYN_BLOCK)
set libs    $::env(SYN_LIBS)
set seq_lib $::env(SYN_SEQ_LIB)
set flow    $::env(FLOW_HOME)
set report  $::env(SYN_REPORT)

# ------------------------------------------------------------------------------
# Options of the stock asap7 flow
# ------------------------------------------------------------------------------
set dont_use  {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}
set adder_map $::env(SYN_ADDER_MAP)
set lcu_map   $flow/platforms/common/lcu_kogge_stone.v
set abc_flow  $flow/scripts/abc_[expr {[info exists ::env(SYN_ABC)] ? $::env(SYN_ABC) : "speed"}].script
set period_ps 2000

set lib_args {}
foreach lib $libs { lappend lib_args -liberty $lib }
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# ------------------------------------------------------------------------------
# Read and map
# ------------------------------------------------------------------------------
set sources {rtl/viterbi_unit.sv rtl/viterbi_decoder.sv}
# The decoder and lane_logic are read with the units as black boxes, since
# every unit is the same netlist and one unit is mapped on its own.
set options [list -G BLOCK=$block]
if {$top eq "viterbi_decoder"} { lappend options --blackboxed-module viterbi_unit }
if {$top eq "lane_logic"} {
    set sources [lsort [glob rtl/*.sv]]
    set options [list --blackboxed-module viterbi_unit]
}
# lane_logic places one buffer cell by hand
foreach lib $libs { read_liberty -lib $lib }
read_slang -D SYNTHESIS --top $top {*}$options {*}$sources
hierarchy -check -top $top

synth -flatten -run :fine -extra-map $lcu_map
synth -top $top -run fine: -extra-map $lcu_map
opt -purge

if {$adder_map ne ""} {
    extract_fa
    techmap -map $adder_map
    techmap
    opt -fast -purge
}

dfflibmap -liberty $seq_lib {*}$dont_use_args
opt
setundef -zero

set constraints [file join [file dirname $report] $top.$block.constr]
set handle [open $constraints w]
puts $handle "set_driving_cell BUFx2_ASAP7_75t_R"
puts $handle "set_load 3.898"
close $handle
abc -script $abc_flow {*}$lib_args {*}$dont_use_args -constr $constraints -D $period_ps

splitnets
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
tee -o $report stat {*}$lib_args
write_verilog -noattr [file rootname $report].v
