# ---------------------------------------------------------------------------
# deck.tcl    deck pieces and runs of the generated benches
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] recording.tcl]

namespace eval deck {
    variable pins {I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B}
}

# ---------------------------------------------------------------------------
# Command-bench environment
# ---------------------------------------------------------------------------

# header, netlist, folder and supply that signoff hands a command bench,
# checked together with any other file that the bench reads
proc deck::environment {args} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            recording::fail "$name is not set"
        }
    }
    set environment [dict create \
        header  [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        workdir [file normalize $::env(SIGNOFF_DIR)] \
        vdd     $::env(SIGNOFF_VDD)]
    if {![string is double -strict [dict get $environment vdd]]} {
        recording::fail "SIGNOFF_VDD is not a number: [dict get $environment vdd]"
    }
    foreach path [list [dict get $environment header] [dict get $environment netlist] {*}$args] {
        if {![file readable $path]} {
            recording::fail "cannot read $path"
        }
    }
    return $environment
}

# ---------------------------------------------------------------------------
# Source
# ---------------------------------------------------------------------------

# 100 ohm differential source, its EMF at node emf above node base
proc deck::source {base stimulus} {
    return "VEMF   emf  $base  $stimulus
EP     SRCP 0  emf 0  0.5
EN     SRCN 0  emf 0 -0.5
RSP    SRCP inp  50  noisy=0
RSN    SRCN inn  50  noisy=0"
}

# ---------------------------------------------------------------------------
# Control pins
# ---------------------------------------------------------------------------

# through the 500 ohm drivers, and decoupled as at the top level if asked
proc deck::pin_drivers {decoupled} {
    variable pins
    set lines {}
    foreach name $pins {
        lappend lines [format "V%-9s D_%-9s 0  0" $name $name]
        lappend lines [format "RD%-8s D_%-9s P_%-9s 500" $name $name $name]
        if {$decoupled} {
            lappend lines [format "XC%-8s P_%-9s 0  sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6" $name $name]
        }
    }
    return [join $lines \n]
}

proc deck::pin_ports {} {
    variable pins
    return "P_[join $pins { P_}]"
}

# alter lines that set a signed code on each VGA; code 0 keeps the plus sign
proc deck::code_alters {code_i code_q vdd} {
    set lines {}
    foreach side {I Q} code [list $code_i $code_q] {
        set slices [expr {abs($code)}]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter v${side}_B$bit dc = [expr {(($slices >> $bit) & 1) ? $vdd : 0}]"
        }
        set positive [expr {$code >= 0}]
        lappend lines "alter v${side}_SGN dc = [expr {$positive ? $vdd : 0}]"
        lappend lines "alter v${side}_SGN_B dc = [expr {$positive ? 0 : $vdd}]"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Load and control block
# ---------------------------------------------------------------------------

proc deck::mixer_load {positive negative} {
    return "XCLP   $positive 0  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCLN   $negative 0  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
RLOAD  $positive $negative  1k  noisy=0"
}

proc deck::control {experiments} {
    return ".control
set appendwrite
[join $experiments \n]
rusage time
quit
.endc"
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# Runs one deck in its folder and returns the log. An ngspice error, an
# aborted analysis and a fallen-back operating point fail the script,
# because ngspice reports none of them in its exit status.
proc deck::simulate {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $deck" > $log 2>@1}]} {
        recording::fail "ngspice failed on $deck, see $log"
    }
    set text [recording::read_text $log]
    if {[regexp -line {^\s*(Error|ERROR).*$|^.*aborted.*$} $text line]} {
        recording::fail "ngspice reported on $deck: [string trim $line]"
    }
    if {[regexp -nocase -line {^.*transient op.*$} $text line]} {
        recording::fail "operating point of $deck not found directly: $line"
    }
    return $log
}
