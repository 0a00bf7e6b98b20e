# ---------------------------------------------------------------------------
# link_budget.tcl    receive element cascade from antenna to mixer
# ---------------------------------------------------------------------------

# Prints the cascade table of the datasheet, typical and worst, as RST.
# Hoyvec's figures are typed in from runs/signoff.md; every other stage is
# an assumed figure that the datasheet states.

# name, gain (dB), noise figure (dB), input 1 dB compression (dBm or none)
set assumed {
    {"Feed, antenna to RFIN"          -0.5   0.5  none}
    {"Combiner, 16 ways"             -13.5  13.5  none}
    {"Amplifier after the combiner"   15.0   3.0  -5.0}
    {"Downconversion mixer"            0.0  10.0   5.0}
}
set hoyvec {
    typical {"Hoyvec, typical (tt)"   18.99  7.39  -17.72}
    worst   {"Hoyvec, worst corner"   18.05  7.80  -20.11}
}

proc power {db} { expr {pow(10, $db / 10.0)} }
proc decibels {ratio} { expr {10 * log10($ratio)} }

proc cascade {stages} {
    set factor 1.0
    set gain 1.0
    set compression 0.0
    set rows {}
    foreach stage $stages {
        lassign $stage name stage_gain figure point
        set factor [expr {$factor + ([power $figure] - 1) / $gain}]
        if {$point ne "none"} {
            set compression [expr {$compression + $gain / ([power $point] * 1e-3)}]
        }
        set gain [expr {$gain * [power $stage_gain]}]
        set referred [expr {$compression > 0 ? [format %.1f [decibels [expr {1e3 / $compression}]]] : "none"}]
        lappend rows [list $name $stage_gain $figure $point \
            [format %.2f [decibels $gain]] [format %.2f [decibels $factor]] $referred]
    }
    return $rows
}

foreach case {typical worst} {
    set stages [linsert $assumed 1 [dict get $hoyvec $case]]
    puts "$case"
    puts ""
    puts [format "%-30s  %8s  %8s  %8s  %10s  %10s  %10s" Stage "G (dB)" "NF (dB)" "P1dB" "Sum G" "Sum NF" "IP1dB"]
    foreach row [cascade $stages] {
        puts [format "%-30s  %8s  %8s  %8s  %10s  %10s  %10s" {*}$row]
    }
    puts ""
}
