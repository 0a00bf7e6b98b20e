# ---------------------------------------------------------------------------
# chain.tcl    sixteen settings through one transient
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval chain {}

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

# Time from the slot start after which every one-cycle fit stays within
# 0.5 dB and 5 degrees of the window fit.
proc chain::settling {transient frequency start slot settled} {
    return [bench::settling_time $transient $frequency $start $slot $settled 0.5 5]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc chain::measure {path frequency start slot settle} {
    set transient [bench::transient $path]

    # setting k < 8 is state k at max gain, 8 + k at min gain
    set gains {}
    set phases {}
    set settling_times {}
    for {set setting 0} {$setting < 16} {incr setting} {
        set begin [expr {$start + $setting * $slot}]
        set fit [bench::gain_phase $transient $frequency [expr {$begin + $settle}] \
            [expr {$begin + $slot}]]
        lappend gains  [dict get $fit gain]
        lappend phases [dict get $fit phase]
        lappend settling_times [settling $transient $frequency $begin $slot $fit]
    }
    set phases [lmap phase $phases {figures::wrap [expr {$phase - [lindex $phases 0]}]}]

    set mean [figures::mean [lrange $gains 0 7]]
    set in_place 0
    set rows {}
    for {set state 0} {$state < 8} {incr state} {
        set minimum [expr {$state + 8}]
        set high [lindex $gains $state]
        set low  [lindex $gains $minimum]
        set high_error [figures::wrap [expr {[lindex $phases $state] - 45 * $state}]]
        set low_error  [figures::wrap [expr {[lindex $phases $minimum] - 45 * $state}]]
        if {abs($high_error) <= 15 && abs($high - $mean) <= 2} {
            incr in_place
        }
        if {abs($low_error) <= 15 && $low <= $high - 8} {
            incr in_place
        }
        lappend rows \
            chain_s${state}_max_gain_db   $high \
            chain_s${state}_max_phase_deg [lindex $phases $state] \
            chain_s${state}_min_gain_db   $low \
            chain_s${state}_min_phase_deg [lindex $phases $minimum]
    }
    return [list settings_in_place $in_place {*}$rows \
        settle_worst_ns [expr {[figures::worst max $settling_times] * 1e9}]]
}

bench::run chain {
    set options [bench::arguments $argv {freq start slot settle} chain.raw]
    chain::measure {*}[lmap name {raw freq start slot settle} {dict get $options $name}]
}
