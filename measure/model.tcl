# ---------------------------------------------------------------------------
# model.tcl    fit of the behavioural model and its agreement
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bench.tcl]
package require math::linearalgebra

namespace eval model {
    variable pi [expr {acos(-1)}]
    variable bits {0 1 2 3}
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc model::check_complex {value what} {
    if {[llength $value] != 2
            || ![string is double -strict [lindex $value 0]]
            || ![string is double -strict [lindex $value 1]]} {
        return -code error "$what is not a complex number: \"$value\""
    }
}

proc model::check_code {code what} {
    if {![string is integer -strict $code] || $code < -15 || $code > 15} {
        return -code error "$what is not a code from -15 to 15: \"$code\""
    }
}

# finite real number
proc model::check_number {value what} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        return -code error "$what is not a finite number: \"$value\""
    }
}

proc model::slices {code} {
    return [expr {abs($code)}]
}

proc model::sign {code} {
    return [expr {$code < 0 ? -1 : 1}]
}

# ---------------------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------------------

# Normal equations with every column scaled to unit length, solved with
# pivoting. tcllib's leastSquaresSVD returned wrong solutions for some of
# these systems.
proc model::solve_real {matrix vector} {
    set count [llength [lindex $matrix 0]]
    set norms {}
    for {set column 0} {$column < $count} {incr column} {
        set sum 0.0
        foreach row $matrix {
            set sum [expr {$sum + [lindex $row $column] ** 2}]
        }
        if {$sum == 0.0} {
            return -code error "unknown $column is not constrained by any point"
        }
        lappend norms [expr {sqrt($sum)}]
    }
    set scaled [lmap row $matrix {lmap value $row norm $norms {expr {$value / $norm}}}]
    set normal {}
    set right {}
    for {set first 0} {$first < $count} {incr first} {
        set line {}
        for {set second 0} {$second < $count} {incr second} {
            set sum 0.0
            foreach row $scaled {
                set sum [expr {$sum + [lindex $row $first] * [lindex $row $second]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $scaled target $vector {
            set sum [expr {$sum + [lindex $row $first] * $target}]
        }
        lappend right $sum
    }
    set solution [math::linearalgebra::solvePGauss $normal $right]
    return [lmap value $solution norm $norms {expr {$value / $norm}}]
}

# ---------------------------------------------------------------------------
# Complex least squares
# ---------------------------------------------------------------------------

# Solves rows * x = targets for complex x, through the real system of twice
# the size. Returns the unknowns and the largest residual relative to the
# largest target.
proc model::least_squares {rows targets} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $targets]} {
        return -code error "[llength $rows] rows for [llength $targets] targets"
    }
    if {[llength $rows] < $count} {
        return -code error "[llength $rows] points cannot fit $count complex unknowns"
    }
    set matrix {}
    set vector {}
    foreach row $rows target $targets {
        if {[llength $row] != $count} {
            return -code error "rows of unequal length"
        }
        set real {}
        set imaginary {}
        foreach value $row {
            lassign $value re im
            lappend real $re [expr {-$im}]
            lappend imaginary $im $re
        }
        lappend matrix $real $imaginary
        lappend vector {*}$target
    }
    set solution [solve_real $matrix $vector]
    set unknowns {}
    foreach {re im} $solution {
        lappend unknowns [list $re $im]
    }

    set scale 0.0
    set largest 0.0
    foreach row $rows target $targets {
        set sum {0.0 0.0}
        foreach value $row unknown $unknowns {
            set sum [complex::add $sum [complex::multiply $value $unknown]]
        }
        set scale [expr {max($scale, [complex::magnitude $target])}]
        set largest [expr {max($largest, [complex::magnitude [complex::subtract $sum $target]])}]
    }
    if {$scale == 0.0} {
        return -code error "every target is zero"
    }
    return [list $unknowns [expr {$largest / $scale}]]
}

# ---------------------------------------------------------------------------
# Filter and its load
# ---------------------------------------------------------------------------

# Each point is {code_i code_q ratio}, the gate voltage of one path over the
# ideal LNA output (times -j for Q). Conducting slices pull the filter as
#   ratio = p0 / (1 + load_i * slices_i + load_q * slices_q),
# which is linear in the unknowns once multiplied out.
proc model::filter_load {points} {
    set rows {}
    set targets {}
    foreach point $points {
        if {[llength $point] != 3} {
            return -code error "filter point \"$point\" needs code_i code_q ratio"
        }
        lassign $point code_i code_q ratio
        check_code $code_i "filter point code_i"
        check_code $code_q "filter point code_q"
        check_complex $ratio "filter point ratio"
        set pull_i [complex::multiply [list [expr {-[slices $code_i]}] 0] $ratio]
        set pull_q [complex::multiply [list [expr {-[slices $code_q]}] 0] $ratio]
        lappend rows [list {1 0} $pull_i $pull_q]
        lappend targets $ratio
    }
    lassign [least_squares $rows $targets] unknowns residual
    lassign $unknowns p0 load_i load_q
    return [dict create p0 $p0 load_i $load_i load_q $load_q residual $residual]
}

# ---------------------------------------------------------------------------
# VGA bits and the shared load
# ---------------------------------------------------------------------------

# Each point is {code_i code_q path drive sum}: signed codes, the driven path
# (i or q), the complex gate drive and the summing-node voltage. The model is
#   sum = sign * sum_k(bit_k * w_k) * drive / (1 + sum_load * slices),
# with slices the conducting slices of both paths.
proc model::vga {points} {
    variable bits
    set rows {}
    set targets {}
    foreach point $points {
        if {[llength $point] != 5} {
            return -code error "VGA point \"$point\" needs code_i code_q path drive sum"
        }
        lassign $point code_i code_q path drive sum
        check_code $code_i "VGA point code_i"
        check_code $code_q "VGA point code_q"
        check_complex $drive "VGA point drive"
        check_complex $sum "VGA point sum"
        switch -- $path {
            i { set code $code_i }
            q { set code $code_q }
            default { return -code error "VGA point path \"$path\" is neither i nor q" }
        }
        set weighted [complex::multiply [list [sign $code] 0] $drive]
        set row {}
        foreach side {i q} {
            foreach bit $bits {
                if {$side eq $path && ([slices $code] >> $bit) & 1} {
                    lappend row $weighted
                } else {
                    lappend row {0 0}
                }
            }
        }
        set slices [expr {[slices $code_i] + [slices $code_q]}]
        lappend row [complex::multiply [list [expr {-$slices}] 0] $sum]
        lappend rows $row
        lappend targets $sum
    }
    lassign [least_squares $rows $targets] unknowns residual
    return [dict create \
        bits_i   [lrange $unknowns 0 3] \
        bits_q   [lrange $unknowns 4 7] \
        sum_load [lindex $unknowns 8] \
        residual $residual]
}

# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

# Input amplitude at 1 dB compression of y = x - k*x^3, from the gain ratio
# (large over small signal) seen at input amplitude amplitude. A ratio of one
# or more shows no compression, and the block is left linear (1 kV).
proc model::compression_amplitude {amplitude ratio} {
    foreach {value what} [list $amplitude amplitude $ratio ratio] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "compression $what must be a positive number, not \"$value\""
        }
    }
    if {$ratio >= 1} {
        return 1e3
    }
    return [expr {$amplitude * sqrt((1 - pow(10, -0.05)) / (1 - $ratio))}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# conductance and capacitance of an admittance at the carrier
proc model::admittance {value frequency} {
    variable pi
    check_complex $value admittance
    lassign $value re im
    return [list $re [expr {$im / (2 * $pi * $frequency)}]]
}

# Norton output stage: gain is the loaded voltage gain, total the admittance
# seen at the output with the load, load that of the load alone. The model's
# common-mode resistors (rcm from each side) are taken out of the conductance.
proc model::output {gain total load rcm frequency} {
    foreach {value what} [list $gain gain $total "total admittance" $load "load admittance"] {
        check_complex $value "output $what"
    }
    set own [complex::subtract $total $load]
    lassign [admittance $own $frequency] conductance capacitance
    return [dict create \
        gm [complex::multiply $gain $total] \
        g  [expr {$conductance - 1.0 / (2 * $rcm)}] \
        c  $capacitance]
}

# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

# |wrap(model - transistor)| of each setting's phase, both taken relative to
# the first setting
proc model::phase_errors {model transistor} {
    if {[llength $model] != [llength $transistor]} {
        return -code error "[llength $model] phase states where [llength $transistor] are needed"
    }
    if {[llength $model] < 2} {
        return -code error "[llength $model] phase states leave nothing to compare"
    }
    foreach value [list {*}$model {*}$transistor] {
        check_number $value phase
    }
    set errors {}
    foreach own $model other $transistor {
        set difference [expr {($own - [lindex $model 0]) - ($other - [lindex $transistor 0])}]
        lappend errors [expr {abs([figures::wrap $difference])}]
    }
    return $errors
}

proc model::agreement {model transistor} {
    return [figures::worst max [phase_errors $model $transistor]]
}

# Largest value of each group of settings. Groups are {name count} pairs
# that cover the values in order.
proc model::group_worst {values groups} {
    set worst {}
    set first 0
    foreach group $groups {
        lassign $group name count
        if {[llength $group] != 2 || ![string is integer -strict $count] || $count < 1} {
            return -code error "group \"$group\" needs a name and a count of one or more"
        }
        set last [expr {$first + $count - 1}]
        if {$last >= [llength $values]} {
            return -code error "groups hold more than the [llength $values] values"
        }
        set members [lrange $values $first $last]
        foreach value $members {
            check_number $value "value of group $name"
        }
        dict set worst $name [figures::worst max $members]
        set first [expr {$last + 1}]
    }
    if {$first != [llength $values]} {
        return -code error "groups hold $first of the [llength $values] values"
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

proc model::card {name parameters} {
    set lines [list ".model $name hoyvec_model"]
    dict for {key value} $parameters {
        check_number $value "model parameter $key"
        lappend lines [format "+ %-12s = %.6e" $key $value]
    }
    return [join $lines \n]
}
