# ---------------------------------------------------------------------------
# link_budget.tcl    receive element cascade from antenna to mixer
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source [file join $root benches recording.tcl]
namespace import recording::*

set record runs/signoff.md
if {[llength $argv] == 1} {
    set record [lindex $argv 0]
} elseif {[llength $argv] > 1} {
    fail "usage: tclsh doc/link_budget.tcl ?record?"
}

# ---------------------------------------------------------------------------
# Assumed stages
# ---------------------------------------------------------------------------

set feed_loss_db        0.5
set mixer_noise_nv      5.0
set mixer_compression_v 0.8

set source_ohm          100.0
set load_ohm            1000.0
set noise_kelvin        290.0
set boltzmann           1.380649e-23
set corners             {tt ss ff}

# ---------------------------------------------------------------------------
# Hoyvec from the sign-off record
# ---------------------------------------------------------------------------

# Only the hoyvec configuration's value block is read, and every line of it
# must parse, so a rewritten record cannot feed the table a stale or
# misread figure.
proc record_values {path} {
    set text [read_text $path]

    if {![regexp {from commit ([^,]+),} $text -> commit]} {
        fail "$path names no commit"
    }
    set start [string first "\n## hoyvec\n" $text]
    if {$start < 0} {
        fail "$path has no hoyvec section"
    }
    set section [string range $text [expr {$start + 1}] end]
    set next [string first "\n## " $section]
    if {$next >= 0} {
        set section [string range $section 0 $next]
    }
    if {![regexp {Values at each corner and sample:\s*```\n(.*?)```} $section -> block]} {
        fail "$path has no value block under hoyvec"
    }

    set lines [split [string trim $block] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected value header '[lindex $lines 0]'"
    }
    set values [dict create commit $commit]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path: cannot parse value line '$line'"
        }
        lassign $fields row where value unit
        dict set values $row,$where [list $value $unit]
    }
    return $values
}

proc figure {values row corner unit} {
    global record
    if {![dict exists $values $row,$corner]} {
        fail "$record has no $row at $corner"
    }
    lassign [dict get $values $row,$corner] value found
    if {$found ne $unit} {
        fail "$record gives $row at $corner in '$found', expected '$unit'"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Cascade
# ---------------------------------------------------------------------------

proc power {db} { expr {pow(10, $db / 10.0)} }
proc decibels {ratio} { expr {10 * log10($ratio)} }

# Every figure is referred to the antenna port, a 100 ohm differential
# source. Hoyvec's gain is the voltage gain into the mixer input over half
# the source EMF, so the mixer's noise voltage is referred through it.
proc cascade {gain_db figure_db compression_dbm} {
    global feed_loss_db mixer_noise_nv mixer_compression_v
    global source_ohm load_ohm noise_kelvin boltzmann

    set feed_gain [power [expr {-$feed_loss_db}]]
    set hoyvec_factor [power $figure_db]
    set voltage_gain [expr {pow(10, $gain_db / 20.0)}]
    set source_density [expr {4 * $boltzmann * $noise_kelvin * $source_ohm}]

    set feed_factor [expr {1.0 / $feed_gain}]
    set front_factor [expr {$feed_factor + ($hoyvec_factor - 1) / $feed_gain}]
    set mixer_emf [expr {2 * $mixer_noise_nv * 1e-9 / $voltage_gain}]
    set mixer_added [expr {$mixer_emf ** 2 / $source_density}]
    set element_factor [expr {$front_factor + $mixer_added / $feed_gain}]

    # available input power in mW that brings the mixer input to its 1 dB point
    set mixer_emf_peak [expr {2 * $mixer_compression_v / $voltage_gain}]
    set mixer_point [expr {1e3 * $mixer_emf_peak ** 2 / (8 * $source_ohm) / $feed_gain}]
    set hoyvec_point [expr {[power $compression_dbm] / $feed_gain}]
    set element_point [expr {1.0 / (1.0 / $hoyvec_point + 1.0 / $mixer_point)}]

    return [dict create \
        transducer_db   [expr {$gain_db + [decibels [expr {$source_ohm / $load_ohm}]]}] \
        feed_gain_db    [decibels $feed_gain] \
        feed_nf_db      [decibels $feed_factor] \
        front_gain_db   [expr {$gain_db + [decibels $feed_gain]}] \
        front_nf_db     [decibels $front_factor] \
        front_p1db_dbm  [decibels $hoyvec_point] \
        element_nf_db   [decibels $element_factor] \
        element_p1db_dbm [decibels $element_point] \
        mixer_share_db  [expr {[decibels $element_factor] - [decibels $front_factor]}]]
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

proc table_line {widths cells} {
    set text ""
    foreach width $widths cell $cells {
        append text [format "%-*s  " $width $cell]
    }
    string trimright $text
}

proc table {header rows} {
    set widths {}
    foreach cells [concat $header $rows] {
        set column 0
        foreach cell $cells {
            set length [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $column]} {
                lset widths $column $length
            }
            incr column
        }
    }

    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach cells $header {
        lappend lines [table_line $widths $cells]
    }
    lappend lines $rule
    foreach cells $rows {
        lappend lines [table_line $widths $cells]
    }
    lappend lines $rule
    join $lines \n
}

set values [record_values $record]
fconfigure stdout -encoding utf-8

set hoyvec [dict create]
foreach corner $corners {
    set gain  [figure $values max_gain     $corner dB]
    set noise [figure $values noise_figure $corner dB]
    set point [figure $values input_p1db   $corner dBm]
    dict set hoyvec $corner [list $gain $noise $point [cascade $gain $noise $point]]
}

lassign [dict get $hoyvec tt] gain noise point sums
set header {
    {Stage  Gain Noise Compression Sum Sum Sum}
    {{}     (dB) {}    {}          "gain (dB)" "NF (dB)" "IP1dB (dBm)"}
}
set rows [list \
    [list "Feed, antenna to RFIN" \
        [format %.2f [dict get $sums feed_gain_db]] \
        [format "NF %.2f dB" [dict get $sums feed_nf_db]] \
        "" \
        [format %.2f [dict get $sums feed_gain_db]] \
        [format %.2f [dict get $sums feed_nf_db]] \
        ""] \
    [list "Hoyvec, tt" \
        [format %.2f $gain] \
        [format "NF %.2f dB" $noise] \
        [format "%.2f dBm" $point] \
        [format %.2f [dict get $sums front_gain_db]] \
        [format %.2f [dict get $sums front_nf_db]] \
        [format %.2f [dict get $sums front_p1db_dbm]]] \
    [list "Mixer input" \
        "" \
        [format "%.1f nV/√Hz" $mixer_noise_nv] \
        [format "%.2f V peak" $mixer_compression_v] \
        "" \
        [format %.2f [dict get $sums element_nf_db]] \
        [format %.2f [dict get $sums element_p1db_dbm]]]]

puts "The cascade at tt is listed below, with Hoyvec's figures read from"
puts "``$record`` (commit [dict get $values commit])."
puts ""
puts [table $header $rows]
puts ""

set header {
    {Corner  Hoyvec  Hoyvec      Hoyvec  Hoyvec   Element  Element  Element   "NF added"}
    {{}      gain    transducer  NF      IP1dB    gain     NF       IP1dB     "by mixer"}
    {{}      (dB)    "gain (dB)" (dB)    (dBm)    (dB)     (dB)     (dBm)     (dB)}
}
set rows {}
foreach corner $corners {
    lassign [dict get $hoyvec $corner] gain noise point sums
    lappend rows [list $corner \
        [format %.2f $gain] [format %.2f [dict get $sums transducer_db]] \
        [format %.2f $noise] [format %.2f $point] \
        [format %.2f [dict get $sums front_gain_db]] \
        [format %.2f [dict get $sums element_nf_db]] \
        [format %.2f [dict get $sums element_p1db_dbm]] \
        [format %.2f [dict get $sums mixer_share_db]]]
}

puts "The element's figures at each locked corner are listed below."
puts ""
puts [table $header $rows]
