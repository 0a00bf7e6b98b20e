# ---------------------------------------------------------------------------
# bench.tcl    common frame of the bench scripts
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here sine.tcl]
source [file join $here figures.tcl]
source [file join $here complex.tcl]

namespace eval bench {}

# ---------------------------------------------------------------------------
# Arguments and output
# ---------------------------------------------------------------------------

# Every listed option must be given, then the raw file may follow.
proc bench::arguments {arguments names default} {
    set options [dict create]
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set name [string range $option 2 end]
        if {$name ni $names} {
            return -code error "unknown option $option (options: --[join $names { --}])"
        }
        if {![string is double -strict $value]} {
            return -code error "option $option needs a number, not \"$value\""
        }
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            return -code error "option --$name is missing"
        }
    }

    if {[llength $arguments] > 1} {
        return -code error "unexpected arguments \"[join $arguments]\""
    }
    if {[llength $arguments] == 1} {
        dict set options raw [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        dict set options raw [file join $::env(SIGNOFF_DIR) $default]
    } else {
        return -code error "no raw file given and SIGNOFF_DIR is not set"
    }
    return $options
}

# Figures print only when the whole script has succeeded.
proc bench::run {name body} {
    set failed [catch {
        set lines [lmap {figure value} [uplevel #0 $body] {
            if {[string is integer -strict $value]} {
                format "%s = %d" $figure $value
            } else {
                format "%s = %.4f" $figure $value
            }
        }]
    } message]
    if {$failed} {
        puts stderr "$name: $message"
        exit 1
    }
    puts [join $lines \n]
}

# ---------------------------------------------------------------------------
# AC data
# ---------------------------------------------------------------------------

# complex difference of two node vectors of an AC plot
proc bench::difference {plot positive negative} {
    lmap a [raw::vector $plot $positive] b [raw::vector $plot $negative] {complex::subtract $a $b}
}

# ---------------------------------------------------------------------------
# Transient data
# ---------------------------------------------------------------------------

proc bench::transient {path} {
    set plots [raw::read $path]
    if {[llength $plots] != 1} {
        return -code error "$path holds [llength $plots] plots where one transient is expected"
    }
    return [transient_of $path [lindex $plots 0]]
}

proc bench::transient_of {path plot} {
    if {[dict get $plot complex] || [string tolower [lindex [dict get $plot variables] 0]] ne "time"} {
        return -code error "$path holds \"[dict get $plot plotname]\", not a transient"
    }
    set output [lmap positive [raw::vector $plot outp] negative [raw::vector $plot outn] {
        expr {$positive - $negative}
    }]
    return [dict create time [raw::vector $plot time] output $output emf [raw::vector $plot emf]]
}

# Gain is referred to half the EMF, and phase to the EMF.
proc bench::gain_phase {transient frequency from to} {
    set time [dict get $transient time]
    set output [sine::fit $time [dict get $transient output] $frequency $from $to]
    set source [sine::fit $time [dict get $transient emf] $frequency $from $to]
    set amplitude [dict get $source amplitude]
    return [dict create \
        gain  [figures::db [expr {[dict get $output amplitude] / ($amplitude / 2)}]] \
        phase [figures::wrap [expr {[dict get $output phase] - [dict get $source phase]}]] \
        emf   $amplitude]
}

# Time from begin after which every one-cycle fit within the slot stays
# inside the gain and phase bands around reference. A slot still outside in
# its last cycle reports the end of that cycle.
proc bench::settling_time {transient frequency begin slot reference gain_band phase_band} {
    set period [expr {1.0 / $frequency}]
    set cycles [expr {int(floor($slot * $frequency + 1e-6))}]
    set time 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set from [expr {$begin + $cycle * $period}]
        set fit [gain_phase $transient $frequency $from [expr {$from + $period}]]
        set gain_error  [expr {[dict get $fit gain] - [dict get $reference gain]}]
        set phase_error [figures::wrap [expr {[dict get $fit phase] - [dict get $reference phase]}]]
        if {abs($gain_error) > $gain_band || abs($phase_error) > $phase_band} {
            set time [expr {($cycle + 1) * $period}]
        }
    }
    return $time
}
