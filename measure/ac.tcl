# ---------------------------------------------------------------------------
# ac.tcl    band figures of the sixteen settings
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval ac {
    variable band   {2.40e9 2.44e9 2.48e9}
    variable centre 2.44e9
}

# ---------------------------------------------------------------------------
# Checks on the plots
# ---------------------------------------------------------------------------

proc ac::frequencies {plots} {
    variable band
    set frequencies [lmap value [raw::vector [lindex $plots 0] frequency] {lindex $value 0}]
    foreach plot $plots {
        set other [lmap value [raw::vector $plot frequency] {lindex $value 0}]
        if {[llength $other] != [llength $frequencies]
                || [tcl::mathfunc::max {*}[lmap a $frequencies b $other {expr {abs($a - $b)}}]] > 1} {
            return -code error "plot \"[dict get $plot plotname]\" has other frequencies than plot 0"
        }
    }
    foreach frequency $band {
        if {[index $frequencies $frequency] < 0} {
            return -code error "no point at [expr {$frequency / 1e9}] GHz in the AC sweep"
        }
    }
    foreach frequency $frequencies {
        if {$frequency < [lindex $band 0] - 1 || $frequency > [lindex $band end] + 1} {
            return -code error "AC point at [expr {$frequency / 1e9}] GHz lies outside the band"
        }
    }
    return $frequencies
}

proc ac::index {frequencies frequency} {
    return [lsearch -exact [lmap value $frequencies {expr {abs($value - $frequency) <= 1}}] 1]
}

# One mismatch draw must serve every setting, so the repeat of setting 0
# must match the first run. Returns the largest change, in ppm of full scale.
proc ac::check_repeat {first repeat} {
    set largest 0.0
    foreach name {outp outn inp inn} {
        set values [raw::vector $first $name]
        set scale [tcl::mathfunc::max {*}[lmap value $values {complex::magnitude $value}]]
        foreach a $values b [raw::vector $repeat $name] {
            set change [complex::magnitude [complex::subtract $a $b]]
            if {$change > 1e-6 * $scale} {
                return -code error "setting 0 repeated differs from its first run in v($name)\
                    by [format %.2e [expr {$change / $scale}]] of full scale"
            }
            set largest [expr {max($largest, 1e6 * $change / $scale)}]
        }
    }
    return $largest
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc ac::measure {path} {
    variable centre
    set plots [raw::read $path]
    if {[llength $plots] != 17} {
        return -code error "$path holds [llength $plots] plots where 17 are expected"
    }
    foreach plot $plots {
        if {![dict get $plot complex]} {
            return -code error "plot \"[dict get $plot plotname]\" is not an AC analysis"
        }
    }
    set frequencies [frequencies $plots]
    set repeatChange [check_repeat [lindex $plots 0] [lindex $plots 16]]

    # Gain is referred to half the EMF of 1 V, and the reflection is 2 Vin - 1.
    set gains {}
    set phases {}
    foreach plot [lrange $plots 0 15] {
        set output [bench::difference $plot outp outn]
        lappend gains  [lmap value $output {figures::db [expr {2 * [complex::magnitude $value]}]}]
        lappend phases [lmap value $output {complex::degrees $value}]
    }
    set input [bench::difference [lindex $plots 0] inp inn]

    # figures at each frequency
    lassign {} max_gain rms_phase rms_gain rms_phase_min rms_gain_min control s11 shift
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set high_gains  [lmap row [lrange $gains 0 7] {lindex $row $point}]
        set low_gains   [lmap row [lrange $gains 8 15] {lindex $row $point}]
        set high_phases [lmap row [lrange $phases 0 7] {lindex $row $point}]
        set low_phases  [lmap row [lrange $phases 8 15] {lindex $row $point}]
        lappend max_gain      [figures::worst min $high_gains]
        lappend rms_phase     [figures::rms_phase_error $high_phases]
        lappend rms_gain      [figures::rms_gain_error $high_gains]
        lappend rms_phase_min [figures::rms_phase_error $low_phases]
        lappend rms_gain_min  [figures::rms_gain_error $low_gains]
        lappend control       [figures::worst min [lmap a $high_gains b $low_gains {expr {$a - $b}}]]
        lappend shift         [figures::worst max [lmap a $high_phases b $low_phases {
            expr {abs([figures::wrap [expr {$b - $a}]])}
        }]]
        set voltage [lindex $input $point]
        set reflection [list [expr {2 * [lindex $voltage 0] - 1}] [expr {2 * [lindex $voltage 1]}]]
        lappend s11 [figures::db [complex::magnitude $reflection]]
    }

    set figures [list \
        max_gain_db             [figures::worst min $max_gain] \
        rms_phase_error_deg     [figures::worst max $rms_phase] \
        rms_gain_error_db       [figures::worst max $rms_gain] \
        rms_phase_error_min_deg [figures::worst max $rms_phase_min] \
        rms_gain_error_min_db   [figures::worst max $rms_gain_min] \
        gain_control_db         [figures::worst min $control] \
        s11_db                  [figures::worst max $s11] \
        gain_phase_shift_deg    [figures::worst max $shift] \
        repeat_change_ppm       $repeatChange]

    # each setting at the band centre
    set point [index $frequencies $centre]
    set reference [lindex $phases 0 $point]
    for {set state 0} {$state < 8} {incr state} {
        set minimum [expr {$state + 8}]
        lappend figures \
            gain_s${state}_max_db   [lindex $gains $state $point] \
            phase_s${state}_max_deg [figures::wrap [expr {[lindex $phases $state $point] - $reference}]] \
            gain_s${state}_min_db   [lindex $gains $minimum $point] \
            phase_s${state}_min_deg [figures::wrap [expr {[lindex $phases $minimum $point] - $reference}]]
    }
    return $figures
}

bench::run ac {
    set options [bench::arguments $argv {} ac.raw]
    ac::measure [dict get $options raw]
}
