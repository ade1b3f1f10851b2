# ------------------------------------------------------------------------------
# path_layout.tcl    placed and routed chain for the path
# ------------------------------------------------------------------------------

# Run from the repository root by make path-layout, which writes
# tests/cases/path/chain.spef and chain.def.

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform  $flow_home/platforms/sky130hd
set cases     tests/cases/path
set reports   build/path-layout
set liberty   [expr {[info exists env(LIBERTY)] ? $env(LIBERTY) : "build/navolt_tt.lib"}]

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
read_lef     $platform/lef/sky130_fd_sc_hd.tlef
read_lef     $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $liberty
read_verilog $cases/chain.v
link_design  chain

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
initialize_floorplan -site unithd \
    -die_area  {0 0 640 30} \
    -core_area {10.12 10.88 629.74 19.04}
source $platform/make_tracks.tcl

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# One row at y = 13.6. The 540 um gap between u5 and u6 makes n5 the long net.
set row_y 13.60
foreach {name x} {
    u1  20.24
    u2  28.52
    u3  35.88
    u4  45.08
    u5  56.12
    u6 602.14
} {
    place_inst -name $name -location [list $x $row_y] -orientation MX -status FIRM
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Side inputs sit on the top edge above their own cell, to keep their nets short.
foreach {pin x} {
    in       19.55
    u2_a1    28.75
    u2_a2    29.67
    u2_b1    30.59
    u2_c1    31.51
    u3_a0    36.11
    u3_a1    37.03
    u4_a     46.23
    u4_b     47.15
    u5_a     57.27
    u5_c     58.19
    u6_a2_n 602.37
    u6_b1   603.29
    u6_b2   604.21
    out     605.13
} {
    place_pin -pin_name $pin -layer met2 -location [list $x 29.5] -pin_size {0.14 1.0}
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# One thread keeps the detailed route, and so the SPEF, the same from run to run.
set_thread_count 1
set_routing_layers -signal met1-met2
global_route
detailed_route -output_drc $reports/drc.rpt -verbose 1

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $cases/chain.spef
write_def  $cases/chain.def
