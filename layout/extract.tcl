# ---------------------------------------------------------------------------
# extract.tcl    block extraction with merged fingers
# ---------------------------------------------------------------------------

# Magic takes no script arguments in batch, so the block comes in CELL.
if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
    puts stderr "extract.tcl: set CELL to the block to extract"
    exit 1
}
set cell $::env(CELL)

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build extracted_merged]
set work [file join $out $cell]
file mkdir $work
cd $work
file delete {*}[glob -nocomplain *.ext *.spice] [file join $out $cell.spice]

# ---------------------------------------------------------------------------
# Ports from the schematic
# ---------------------------------------------------------------------------

set file [open [file join $root circuits $cell.spice]]
set text [read $file]
close $file
if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*(?:\\n\\+.*)*)" $text -> header]} {
    puts stderr "extract.tcl: no .subckt $cell in the schematic"
    exit 1
}
set ports [string trim [regsub -all {\s+\+?\s*} $header " "]]

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

crashbackups stop
drc off
gds read [file join $root build layout $cell.gds]
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat

extract no resistance
extract do aliases
extract all

# Junction areas are distributed by width (-d). Without it, a merged device
# carries the areas of its first finger times M, which are wrong wherever
# the end diffusions of a finger row differ from the shared ones.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -d -o flat.spice

# ---------------------------------------------------------------------------
# Merged devices
# ---------------------------------------------------------------------------

# A merged MOS keeps the width of one finger and gets m fingers, so ngspice
# picks the model bin of the drawn finger as it does for the unmerged
# netlist. Written as the whole width with nf, it would land in the bin of
# the whole width. mult sizes the device's one mismatch draw for all of its
# fingers, as the area of the whole device does in the schematic.
proc merge_fingers {line} {
    if {![regexp {^(X\S*\s.*fet_01v8\S*\s.*)\sM=(\S+)(.*)$} $line -> head fingers tail]} {
        return $line
    }
    if {![string is integer -strict $fingers]} {
        error "fractional multiplier in $line"
    }
    return "$head$tail m=$fingers mult=$fingers"
}

set file [open flat.spice]
set lines [split [read $file] \n]
close $file

# Magic's own .subckt card, with its continuation lines, gives way to the
# schematic's port order.
set netlist {}
set nodes {}
set header 0
foreach line $lines {
    if {[regexp {^\.subckt\s} $line]} {
        lappend netlist "* $cell, extracted by Magic with merged fingers"
        lappend netlist ".subckt $cell $ports"
        set header 1
        continue
    }
    if {$header && [string index $line 0] eq "+"} continue
    set header 0
    if {[regexp {^\.ends} $line]} {
        lappend netlist ".ends $cell"
        continue
    }
    if {[regexp {^X} $line]} {
        set line [merge_fingers $line]
        foreach node [lrange [split $line " "] 1 4] {
            dict set nodes $node 1
        }
    }
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)} $line -> first second]} {
        dict set nodes $first 1
        dict set nodes $second 1
    }
    if {[regexp {^[*$]} $line] || $line eq ""} continue
    lappend netlist $line
}

# every port must be a labelled net of the layout
foreach port $ports {
    if {![dict exists $nodes $port]} {
        puts stderr "extract.tcl: port $port is not in the layout"
        exit 1
    }
}

set file [open [file join $out $cell.spice] w]
puts $file [join $netlist \n]
close $file
puts "extract.tcl: wrote [file join $out $cell.spice]"
quit -noprompt
