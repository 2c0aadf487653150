# ==============================================================================
# timing_synth.tcl            Quick synthesis of gamrel_logic for timing
# ==============================================================================
yosys -import

# ------------------------------------------------------------------------------
# Settings from the environment
# ------------------------------------------------------------------------------

set liberty       $::env(TIMING_LIBERTY)
set platform      $::env(TIMING_PLATFORM)
set common        $::env(TIMING_COMMON)
set top           $::env(TIMING_TOP)
set sources       $::env(TIMING_SOURCES)
set includes      $::env(TIMING_INCLUDES)
set period_ps     $::env(TIMING_PERIOD_PS)
set out           $::env(TIMING_OUT)
set dont_use      $::env(TIMING_DONT_USE)

set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $liberty
foreach source $sources {
    read_verilog -defer -sv -I$includes $source
}
hierarchy -check -top $top
opt_clean -purge

# ------------------------------------------------------------------------------
# Generic synthesis
# ------------------------------------------------------------------------------

# The stock flow's steps for a flat block on sky130hd, with SYNTH_ARGS = -noabc
set synth_args [list -noabc -extra-map $common/lcu_kogge_stone.v]
synth -flatten -run :fine {*}$synth_args
synth -top $top -run fine: {*}$synth_args
chformal -remove
delete t:\$print
renames -wire
opt -purge

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

extract_fa
techmap -map $platform/cells_adders_hd.v
techmap
opt -fast -purge
techmap -map $platform/cells_latch_hd.v
dfflibmap -liberty $liberty {*}$dont_use_args
opt
setundef -zero

set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $constraints "set_load 5"
close $constraints
abc -script $::env(TIMING_ABC_SCRIPT) -liberty $liberty {*}$dont_use_args -constr $out/abc.constr -D $period_ps

splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

check -assert -mapped
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -nohex -nodec $out/netlist.v
