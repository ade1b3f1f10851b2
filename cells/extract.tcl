# ------------------------------------------------------------------------------
# extract.tcl    C-only Magic extraction of one kit cell
# ------------------------------------------------------------------------------
# Run from the extraction folder, because ext2spice reads the .ext file from
# the current folder. The cell and the output path come from the environment.

set cell   $env(NAVOLT_CELL)
set output $env(NAVOLT_OUTPUT)

addpath $env(NAVOLT_LAYOUTS)
load $cell
select top cell

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $output $cell

# Magic marks capacitors to floating nodes with a trailing "**FLOATING", which
# ngspice reads as a parameter and rejects, so the mark is removed.
set handle [open $output r]
set text [read $handle]
close $handle
regsub -all -line { \*\*FLOATING$} $text {} text
set handle [open $output w]
puts -nonewline $handle $text
close $handle

quit -noprompt
