# ------------------------------------------------------------------------------
# path_spice.tcl    OpenSTA's SPICE deck of the timed path
# ------------------------------------------------------------------------------

proc required {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "Error: $name is not set"
        exit 1
    }
    return $env($name)
}

# ==============================================================================
# Inputs
# ==============================================================================

set liberty   [required NAVOLT_LIBERTY]
set verilog   [required NAVOLT_VERILOG]
set spef      [required NAVOLT_SPEF]
set case_file [required NAVOLT_CASE]
set edge      [required NAVOLT_EDGE]
set deck      [required NAVOLT_DECK]
set stubs     [required NAVOLT_STUBS]
set models    [required NAVOLT_MODELS]

if {$edge ne "rise" && $edge ne "fall"} {
    puts "Error: NAVOLT_EDGE is $edge, not rise or fall"
    exit 1
}

# top, input, output, transition, load, side, arcs and nets
source $case_file

# ==============================================================================
# Design
# ==============================================================================

read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

foreach pair $side {
    set_case_analysis [lindex $pair 1] [get_ports [lindex $pair 0]]
}
set_input_transition $transition [get_ports $input]
set_load $load [get_ports $output]

# ==============================================================================
# Deck
# ==============================================================================

# the path has no clock and no input or output delay, so only -unconstrained
# finds it
write_path_spice \
    -path_args [list -${edge}_from [get_ports $input] -to [get_ports $output] -unconstrained] \
    -spice_file $deck \
    -lib_subckt_file $stubs \
    -model_file $models \
    -power VPWR \
    -ground VGND \
    -simulator ngspice
