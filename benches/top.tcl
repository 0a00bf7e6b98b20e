# ---------------------------------------------------------------------------
# top.tcl    top level of the benches, with the macro's own wiring
# ---------------------------------------------------------------------------

# The chain's configuration simulates every block from its own extraction,
# so the top level's routes come in as capacitors. They are what the
# macro's flat extraction holds on the top-level nets beyond the sum of its
# blocks' own extractions. Coupling from a top-level route to a net inside
# a block is put to VSS on the route's side, and the block's side of it is
# left out.

source [file join [file dirname [file normalize [info script]]] .. measure netlist.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/top.tcl SCHEMATIC EXTRACTED_FOLDER OUTPUT"
    exit 1
}
lassign $argv schematic extracted output

proc fail {message} {
    puts stderr "top.tcl: $message"
    exit 1
}

# value of a capacitor card in fF
proc femto {text} {
    if {![regexp {^(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fp]?)$} [string tolower $text] -> number unit]} {
        fail "unreadable capacitance $text"
    }
    return [expr {$number * ($unit eq "p" ? 1000.0 : ($unit eq "f" ? 1.0 : 1e15))}]
}

# ports and capacitors of one extracted netlist
proc read_extraction {path cell} {
    if {[catch {netlist::lines $path} lines]} {
        fail $lines
    }
    set ports {}
    set capacitors {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt"} {
            if {[lindex $fields 1] ne $cell} {
                fail "$path holds [lindex $fields 1], not $cell"
            }
            set ports [lrange $fields 2 end]
        } elseif {[string match {[Cc]*} [lindex $fields 0]]} {
            if {[llength $fields] != 4} {
                fail "unreadable capacitor in $path: $line"
            }
            lappend capacitors [lrange $fields 1 2] [femto [lindex $fields 3]]
        }
    }
    if {$ports eq ""} {
        fail "$path holds no .subckt $cell"
    }
    return [list $ports $capacitors]
}

proc pair {a b} {
    return [lsort [list $a $b]]
}

# adds a value to the entry of a key in a dict held by a variable
proc accumulate {name key value} {
    upvar 1 $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# ---------------------------------------------------------------------------
# Schematic top level
# ---------------------------------------------------------------------------

if {[catch {netlist::lines $schematic} lines]} {
    fail $lines
}
set body {}
set inside 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    set card [string tolower [lindex $fields 0]]
    if {$card eq ".subckt" && [lindex $fields 1] eq "hoyvec"} {
        set inside 1
        set top_ports [lrange $fields 2 end]
        set header $line
        continue
    }
    if {!$inside} continue
    if {$card eq ".ends"} {
        set inside 0
        continue
    }
    lappend body $line
}
if {![info exists top_ports]} {
    fail "$schematic holds no .subckt hoyvec"
}

# block instances, each with its port-to-net map
set instances {}
set top_nets [dict create]
foreach net $top_ports {
    dict set top_nets $net 1
}
foreach line $body {
    set fields [regexp -all -inline {\S+} $line]
    set cell [lindex $fields end]
    if {![string match {[Xx]*} [lindex $fields 0]] || ![string match hoyvec_* $cell]} continue
    lassign [read_extraction [file join $extracted $cell.spice] $cell] ports capacitors
    set nets [lrange $fields 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        fail "[lindex $fields 0] has [llength $nets] nets and $cell [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
        dict set top_nets $net 1
    }
    lappend instances [lindex $fields 0] $map $capacitors
}

# ---------------------------------------------------------------------------
# Top-level capacitance
# ---------------------------------------------------------------------------

lassign [read_extraction [file join $extracted hoyvec.spice] hoyvec] macro_ports macro_capacitors
if {$macro_ports ne $top_ports} {
    fail "the macro's extraction has ports {$macro_ports}, the schematic {$top_ports}"
}

# between two top-level nets, and from a top-level net into any block
set between [dict create]
set into [dict create]
foreach {nodes value} $macro_capacitors {
    lassign $nodes a b
    set a_top [dict exists $top_nets $a]
    set b_top [dict exists $top_nets $b]
    if {$a_top && $b_top} {
        if {$a ne $b} {
            accumulate between [pair $a $b] $value
        }
    } elseif {$a_top || $b_top} {
        set net [expr {$a_top ? $a : $b}]
        accumulate into $net $value
    }
}

# less each block's own
foreach {instance map capacitors} $instances {
    foreach {nodes value} $capacitors {
        lassign $nodes a b
        set a_port [dict exists $map $a]
        set b_port [dict exists $map $b]
        if {$a_port && $b_port} {
            set key [pair [dict get $map $a] [dict get $map $b]]
            if {[lindex $key 0] eq [lindex $key 1]} continue
            accumulate between $key [expr {-$value}]
        } elseif {$a_port || $b_port} {
            set net [dict get $map [expr {$a_port ? $a : $b}]]
            accumulate into $net [expr {-$value}]
        }
    }
}

dict for {net value} $into {
    if {$net ne "VSS"} {
        accumulate between [pair $net VSS] $value
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

set cards {}
set index 0
set total [dict create]
foreach key [lsort [dict keys $between]] {
    set value [dict get $between $key]
    if {abs($value) < 0.001} continue
    lappend cards [format "CT%-4d %-8s %-8s %.4ff" [incr index] {*}$key $value]
    foreach net $key {
        accumulate total $net $value
    }
}

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* hoyvec top level for the benches, written by benches/top.tcl from"
puts $channel "* $schematic and the extractions in $extracted"
puts $channel ""
puts $channel $header
puts $channel [join $body \n]
puts $channel ""
puts $channel "* top-level wiring"
puts $channel [join $cards \n]
puts $channel ".ends hoyvec"
close $channel

foreach net [lsort [dict keys $total]] {
    puts [format "%-8s %8.2f fF" $net [dict get $total $net]]
}
