# ---------------------------------------------------------------------------
# tian.tcl    loop gain from Tian's two injections
# ---------------------------------------------------------------------------

# Voltage injection gives Tv, current injection gives Ti, and
# T = (Tv Ti - 1) / (Tv + Ti + 2), after M. Tian, V. Visvanathan, J. Hantgan
# and K. Kundert, "Striving for small-signal stability", IEEE Circuits and
# Devices Magazine, vol. 17, no. 1, pp. 31-41, 2001.

source [file join [file dirname [file normalize [info script]]] complex.tcl]

namespace eval tian {}

# rows of {frequency re1 im1 re2 im2 ...}
proc tian::read_table {path columns} {
    if {![file readable $path]} {
        return -code error "missing $path"
    }
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $handle
            return -code error "unexpected row in $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                close $handle
                return -code error "unparsed number in $path: $field"
            }
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 100} {
        return -code error "$path holds [llength $rows] points, expected the whole sweep"
    }
    return $rows
}

# Tv = -V(break) / V(gate) under voltage injection, Ti = Iz / Iy under
# current injection with Iz = i(VT) and Iy = 1 - Iz.
proc tian::loop_gain {voltage current} {
    set result {}
    foreach row_v $voltage row_i $current {
        lassign $row_v frequency gate_re gate_im break_re break_im
        lassign $row_i frequency_i iz_re iz_im
        if {abs($frequency - $frequency_i) > 1e-6 * $frequency} {
            return -code error "frequency grids differ"
        }
        set tv [complex::divide [list [expr {-$break_re}] [expr {-$break_im}]] [list $gate_re $gate_im]]
        set ti [complex::divide [list $iz_re $iz_im] [list [expr {1.0 - $iz_re}] [expr {-$iz_im}]]]
        set numerator [complex::add [complex::multiply $tv $ti] {-1 0}]
        set denominator [complex::add [complex::add $tv $ti] {2 0}]
        lappend result [list $frequency [complex::divide $numerator $denominator]]
    }
    return $result
}

# smallest |1 + T| over a list of {frequency {re im}}
proc tian::modulus_margin {gain} {
    set smallest {}
    foreach point $gain {
        set distance [complex::magnitude [complex::add [lindex $point 1] {1 0}]]
        if {$smallest eq "" || $distance < $smallest} {
            set smallest $distance
        }
    }
    if {$smallest eq ""} {
        return -code error "no loop-gain points"
    }
    return $smallest
}

# T at the sweep point nearest a frequency
proc tian::nearest {gain frequency} {
    set distance {}
    foreach point $gain {
        set step [expr {abs(log10([lindex $point 0] / $frequency))}]
        if {$distance eq "" || $step < $distance} {
            set distance $step
            set value [lindex $point 1]
        }
    }
    # a grid of 40 points a decade lies within 0.0125 decade of any frequency
    if {$distance eq "" || $distance > 0.0125} {
        return -code error "no sweep point near $frequency Hz"
    }
    return $value
}

# case and margin of the smallest entry of a dict of case -> margin
proc tian::worst {margins} {
    set worst {}
    dict for {name margin} $margins {
        if {![string is double -strict $margin] || $margin != $margin} {
            return -code error "margin of $name is not a number: $margin"
        }
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $name $margin]
        }
    }
    if {$worst eq ""} {
        return -code error "no margins"
    }
    return $worst
}
