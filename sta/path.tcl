# ------------------------------------------------------------------------------
# path.tcl    OpenSTA timing of the path, with SPEF or SDF
# ------------------------------------------------------------------------------

proc required {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "Error: $name is not set"
        exit 1
    }
    return $env($name)
}

proc optional {name} {
    global env
    if {[info exists env($name)]} {
        return $env($name)
    }
    return ""
}

# Every report opens with the units, so each file can be read alone. The file
# is opened by hand because report_units and report_edges take no redirection.
proc report_to {name script} {
    global report_folder
    sta::redirect_file_begin [file join $report_folder $name]
    set code [catch {
        report_units
        uplevel 1 $script
    } message]
    sta::redirect_file_end
    if {$code} {
        error $message
    }
}

# ==============================================================================
# Inputs
# ==============================================================================

set liberty       [required NAVOLT_LIBERTY]
set verilog       [required NAVOLT_VERILOG]
set case_file     [required NAVOLT_CASE]
set report_folder [required NAVOLT_REPORT]
set spef          [optional NAVOLT_SPEF]
set sdf           [optional NAVOLT_SDF]

if {$spef ne "" && $sdf ne ""} {
    puts "Error: NAVOLT_SPEF and NAVOLT_SDF are both set"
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

if {$spef ne ""} {
    read_spef $spef
} elseif {$sdf ne ""} {
    read_sdf $sdf
}

# ==============================================================================
# Case
# ==============================================================================

foreach pair $side {
    set_case_analysis [lindex $pair 1] [get_ports [lindex $pair 0]]
}
set_input_transition $transition [get_ports $input]
set_load $load [get_ports $output]

# ==============================================================================
# Reports
# ==============================================================================

# The path has no clock and no input or output delay, so only -unconstrained
# reports it. The end is the output port, because fa_1's unloaded COUT can be
# the latest endpoint.
foreach edge {rise fall} {
    report_to path_$edge.rpt {
        report_checks -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output] \
            -fields {slew cap input_pins} -digits 4
    }
}

# report_dcalc prints every when group of an arc without its condition, so the
# edges with their conditions and disabled flags go first, in the same order
if {$sdf eq ""} {
    foreach arc $arcs {
        lassign $arc from to
        set name [string map {/ _} $from]_[lindex [split $to /] end]
        report_to arc_$name.rpt {
            report_edges -from $from -to $to -digits 4
            report_dcalc -from $from -to $to -digits 4
        }
    }

    # six digits, because a step of 0.1 fF is 3 % of the shortest net
    foreach net $nets {
        report_to net_$net.rpt {
            report_net -digits 6 $net
        }
    }
} else {
    # every arc and net that the SDF annotated, because an arc it missed falls back to
    # the library without a warning
    report_to annotated.rpt {
        report_annotated_delay -report_annotated
    }
}
