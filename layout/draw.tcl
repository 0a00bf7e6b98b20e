# ---------------------------------------------------------------------------
# draw.tcl    shared steps of the block layout scripts
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

# Each block keeps its generated cells in its own folder, because the
# generators' cell names can repeat between blocks with other sizes.
proc open_block {cell} {
    set out [file join $::root build layout $cell]
    file mkdir $out
    cd $out
    file delete {*}[glob -nocomplain *.mag *.gds *.ext] ../$cell.gds
}

proc close_block {cell} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $cell [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
    writeall force
    gds write ../$cell.gds
    quit -noprompt
}

# ---------------------------------------------------------------------------
# Sizes from the schematics
# ---------------------------------------------------------------------------

proc read_devices {path} {
    set devices {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        set params {}
        foreach {match key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)} $line] {
            dict set params $key $value
        }
        dict set devices $name $params
    }
    close $file
    return $devices
}

# finger width, length and finger count of a schematic MOS, from the
# devices that the script read, or from another set if given
proc mos_size {name {devices ""}} {
    if {$devices eq ""} {
        set devices $::devices
    }
    set params [dict get $devices $name]
    set nf [dict get $params nf]
    return [list [expr {double([dict get $params w]) / $nf}] [dict get $params l] $nf]
}

# Devices that are drawn alike must be sized alike, so a script stops where
# the schematic gives the two of a pair different sizes.
proc same_sizes {pairs} {
    foreach {first second} $pairs {
        if {[dict get $::devices $first] ne [dict get $::devices $second]} {
            error "X$first and X$second differ in the schematic, and they are drawn alike"
        }
    }
}

# width and length of a schematic resistor or MIM
proc plain_size {name} {
    set params [dict get $::devices $name]
    return [list [dict get $params w] [dict get $params l]]
}

# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Each script maps its drawing frame to the cell's coordinates by its own
# world proc, which rect calls.
proc rect {layer x1 y1 x2 y2} {
    lassign [world $x1 $y1] ax1 ay1
    lassign [world $x2 $y2] ax2 ay2
    box values [um [expr {min($ax1, $ax2)}]] [um [expr {min($ay1, $ay2)}]] \
               [um [expr {max($ax1, $ax2)}]] [um [expr {max($ay1, $ay2)}]]
    paint $layer
}

proc square {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via array over a rectangle, with the metal below and above grown by their
# own margins; Magic cuts the via rectangle into its own array of cuts.
proc via_area {cut x1 y1 x2 y2 {below 0.05} {above 0.05}} {
    lassign [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut] lower upper
    rect $lower [expr {$x1 - $below}] [expr {$y1 - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
    rect $upper [expr {$x1 - $above}] [expr {$y1 - $above}] [expr {$x2 + $above}] [expr {$y2 + $above}]
    rect $cut $x1 $y1 $x2 $y2
}

# m1 to m2 via; "v" for a vertical m1 stripe, "h" for a horizontal m1 bar
proc via1 {x y {direction v}} {
    if {$direction eq "v"} {
        square m1 $x $y 0.26 0.32
    } else {
        square m1 $x $y 0.32 0.26
    }
    square m2 $x $y 0.32 0.26
    square via1 $x $y 0.26 0.26
}

# Moves the selected cell so that its outline is centred on (x, y), in um of
# the cell being drawn, and returns its width and height.
proc centre_selection {x y} {
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - [magic::i2u [expr {($x1 + $x2) / 2.0}]]}]
    set dy [expr {$y - [magic::i2u [expr {($y1 + $y2) / 2.0}]]}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]]}
    select clear
    return [list [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

proc port_label {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}
