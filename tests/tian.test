# ---------------------------------------------------------------------------
# tian.test    loop gain from the two injections
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $measure_folder tian.tcl]

# voltage row from Tv with V(gate) = 1, current row from Ti as Iz = Ti / (1 + Ti)
proc voltage_row {frequency tv} {
    list $frequency 1.0 0.0 [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]
}

proc current_row {frequency ti} {
    lassign [complex::divide $ti [complex::add $ti {1 0}]] re im
    list $frequency $re $im
}

proc flat_gain {gain} {
    concat {*}[lmap point $gain {lindex $point 1}]
}

# ---------------------------------------------------------------------------
# Algebra
# ---------------------------------------------------------------------------

# With an ideal voltage-injection point Ti grows without bound and T = Tv.
test tian-1.1 {T follows Tv where Ti is unbounded} -body {
    flat_gain [tian::loop_gain [list [voltage_row 1e8 {3 -4}]] [list [current_row 1e8 {1e9 0}]]]
} -match within -result {{3 -4} 1e-6}

# With an ideal current-injection point Tv grows without bound and T = Ti.
test tian-1.2 {T follows Ti where Tv is unbounded} -body {
    flat_gain [tian::loop_gain [list [voltage_row 1e8 {1e9 0}]] [list [current_row 1e8 {2 1}]]]
} -match within -result {{2 1} 1e-6}

# Tv = Ti = 3 gives (9 - 1) / (3 + 3 + 2) = 1.
test tian-1.3 {equal injections} -body {
    flat_gain [tian::loop_gain [list [voltage_row 1e8 {3 0}]] [list [current_row 1e8 {3 0}]]]
} -match within -result {{1 0} 1e-9}

test tian-1.4 {frequency grids that differ fail} -body {
    tian::loop_gain [list [voltage_row 1e8 {3 0}]] [list [current_row 2e8 {3 0}]]
} -returnCodes error -result {frequency grids differ}

# ---------------------------------------------------------------------------
# Worst-of pick
# ---------------------------------------------------------------------------

test tian-2.1 {smallest |1 + T|, smaller value last} -body {
    tian::modulus_margin {{1e8 {0 0}} {1e9 {-0.5 0}}}
} -match within -result {0.5 1e-12}

test tian-2.2 {smallest |1 + T|, smaller value first} -body {
    tian::modulus_margin {{1e8 {-0.5 0}} {1e9 {0 0}}}
} -match within -result {0.5 1e-12}

test tian-2.3 {an empty sweep fails} -body {
    tian::modulus_margin {}
} -returnCodes error -result {no loop-gain points}

# ---------------------------------------------------------------------------
# Tables from wrdata
# ---------------------------------------------------------------------------

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hoyvec_tian_[pid]]
file mkdir $work

proc table {name rows {extra {}}} {
    set path [file join $::work $name]
    set channel [open $path w]
    for {set row 0} {$row < $rows} {incr row} {
        puts $channel "[expr {1e7 * ($row + 1)}] 0.5 -0.25"
    }
    puts -nonewline $channel $extra
    close $channel
    return $path
}

test tian-3.1 {a whole table reads} -body {
    set rows [tian::read_table [table whole.txt 120] 3]
    list [llength $rows] [lindex $rows 0]
} -result {120 {10000000.0 0.5 -0.25}}

test tian-3.2 {a short table fails} -body {
    tian::read_table [table short.txt 40] 3
} -returnCodes error -match glob -result {*holds 40 points*}

test tian-3.3 {a NaN fails} -body {
    tian::read_table [table nan.txt 120 "2e9 nan 0.1\n"] 3
} -returnCodes error -match glob -result {unparsed number*nan*}

test tian-3.4 {a row of the wrong width fails} -body {
    tian::read_table [table wide.txt 120 "2e9 0.1 0.2 0.3\n"] 3
} -returnCodes error -match glob -result {unexpected row*}

test tian-3.5 {a missing table fails} -body {
    tian::read_table [file join $work absent.txt] 3
} -returnCodes error -match glob -result {missing *}

# ---------------------------------------------------------------------------
# Point nearest a frequency
# ---------------------------------------------------------------------------

test tian-4.1 {the point nearest 100 MHz} -body {
    tian::nearest {{9.44e7 {1 0}} {1e8 {6 -2}} {1.06e8 {5 -3}}} 1e8
} -result {6 -2}

test tian-4.2 {a point off the grid is taken when close enough} -body {
    tian::nearest {{5e7 {1 0}} {1.02e8 {6 -2}}} 1e8
} -result {6 -2}

test tian-4.3 {a sweep that misses the frequency fails} -body {
    tian::nearest {{1e9 {1 0}} {2e9 {0.5 0}}} 1e8
} -returnCodes error -match glob -result {no sweep point near*}

test tian-4.4 {an empty sweep fails} -body {
    tian::nearest {} 1e8
} -returnCodes error -match glob -result {no sweep point near*}

# ---------------------------------------------------------------------------
# Worst of the loops and codes
# ---------------------------------------------------------------------------

test tian-5.1 {smallest margin, smaller one last} -body {
    tian::worst {dm_code0 0.95 cm_code15 0.62}
} -result {cm_code15 0.62}

test tian-5.2 {smallest margin, smaller one first} -body {
    tian::worst {cm_code15 0.62 dm_code0 0.95}
} -result {cm_code15 0.62}

test tian-5.3 {no margins fail} -body {
    tian::worst {}
} -returnCodes error -result {no margins}

test tian-5.4 {a margin that is not a number fails} -body {
    tian::worst {dm_code0 0.95 cm_code0 0.9x}
} -returnCodes error -match glob -result {margin of cm_code0 is not a number*}

test tian-5.5 {a NaN margin fails} -body {
    tian::worst {dm_code0 NaN cm_code0 0.9}
} -returnCodes error -match glob -result {margin of dm_code0 is not a number*}

test tian-5.6 {a case without its margin fails} -body {
    tian::worst {dm_code0 0.95 cm_code0}
} -returnCodes error -match glob -result {missing value*}

file delete -force $work
cleanupTests
