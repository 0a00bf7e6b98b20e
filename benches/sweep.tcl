# ---------------------------------------------------------------------------
# sweep.tcl    every signed weight pair on the fitted model
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root benches deck.tcl]
source [file join $root measure bench.tcl]
namespace import recording::*

if {[llength $argv] != 4} {
    fail "usage: tclsh benches/sweep.tcl FIT_DIR RUN_DIR CSV MD"
}
lassign [lmap path $argv {file normalize $path}] fit_dir run_dir csv_path md_path
cd $root

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set carrier   2.44e9
set codes     {}
for {set code -15} {$code <= 15} {incr code} {
    lappend codes $code
}
set reference {15 0}
set states    {{15 0} {11 11} {0 15} {-11 11} {-15 0} {-11 -11} {0 -15} {11 -11}}
set band_db   0.5
set below_db  6

set osdi   [file join $root build model hoyvec.osdi]
set header [file join $fit_dir header.spice]
set card   [file join $fit_dir hoyvec_fit.mod]
foreach path [list $osdi $header $card] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} [read_text $header] -> vdd]
        || ![string is double -strict $vdd]} {
    fail "$header sets no supply (.param vdd)"
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Each plot is destroyed once written, because ngspice slows with every plot
# that it holds, from about 2 s to over 30 s for the whole sweep.
set points {}
set control {}
foreach code_i $codes {
    foreach code_q $codes {
        lappend points [list $code_i $code_q]
        lappend control {*}[deck::code_alters $code_i $code_q $vdd] \
            "ac lin 1 $carrier $carrier" "write sweep.raw v(emf) v(outp) v(outn)" "destroy all"
    }
}

file mkdir $run_dir
file delete -force [file join $run_dir sweep.raw] [file join $run_dir sweep.log]

write_text [file join $run_dir .spiceinit] "set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
osdi $osdi
"

write_text [file join $run_dir sweep.sp] "hoyvec model over every signed weight pair at 2.44 GHz

.include $header
.include $card

VDD    VDD  0  $vdd

* 100 ohm differential source with a unit EMF
[deck::source 0 {dc 0 ac 1}]

NDUT   VDD 0 inp inn outp outn [deck::pin_ports]  hoyvec_fit

* mixer input
[deck::mixer_load outp outn]

* control pins through the 500 ohm drivers
[deck::pin_drivers 0]

[deck::control $control]

.end
"

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

deck::simulate $run_dir sweep.sp

set raw [file join $run_dir sweep.raw]
if {[catch {raw::read $raw} plots]} {
    fail $plots
}
if {[llength $plots] != [llength $points]} {
    fail "$raw holds [llength $plots] plots where [llength $points] are expected"
}

# ---------------------------------------------------------------------------
# Gain and phase
# ---------------------------------------------------------------------------

# output over EMF of each point, or the status of a point without one
set ratios [dict create]
foreach point $points plot $plots {
    if {[catch {
        if {![dict get $plot complex]} {
            error "plot \"[dict get $plot plotname]\" is not an AC analysis"
        }
        set frequency [raw::vector $plot frequency]
        if {[llength $frequency] != 1 || abs([lindex $frequency 0 0] - $carrier) > 1} {
            error "plot \"[dict get $plot plotname]\" is not one point at 2.44 GHz"
        }
        set output [lindex [bench::difference $plot outp outn] 0]
        set emf [lindex [raw::vector $plot emf] 0]
        dict set ratios $point [complex::divide $output $emf]
    } message]} {
        fail "code [join $point /]: $message"
    }
}

# A pin at 0 V still gives the model a logic level of about 2e-16 (its tanh
# does not reach -1 in double precision), so code 0 on both sides leaves an
# output near -290 dB instead of zero. Points more than 180 dB under the
# reference are taken to have no output.
set reference_ratio [dict get $ratios $reference]
set output_floor [expr {1e-9 * [complex::magnitude $reference_ratio]}]
if {$output_floor == 0} {
    fail "reference code [join $reference /] has no output"
}
set reference_phase [complex::degrees $reference_ratio]

# rounded as in the CSV, so that every figure below can be read back from it
set results [dict create]
set failures {}
foreach point $points {
    set ratio [dict get $ratios $point]
    if {[complex::magnitude $ratio] < $output_floor} {
        dict set results $point [list {} {} "no output"]
        lappend failures $point
        continue
    }
    set gain  [format %.3f [figures::db [expr {2 * [complex::magnitude $ratio]}]]]
    set phase [format %.3f [figures::wrap [expr {[complex::degrees $ratio] - $reference_phase}]]]
    dict set results $point [list $gain $phase ok]
}

# ---------------------------------------------------------------------------
# CSV
# ---------------------------------------------------------------------------

set rows [list "# generated by benches/sweep.tcl (make sweep), not edited" \
    "code_i,code_q,gain_db,phase_deg,status"]
foreach point $points {
    lassign [dict get $results $point] gain phase status
    lappend rows [join [list {*}$point $gain $phase $status] ,]
}
# the commit is read before the CSV file changes the tree
lassign [stamp] commit date
file mkdir [file dirname $csv_path]
write_text $csv_path "[join $rows \n]\n"

# ---------------------------------------------------------------------------
# Phase steps at constant gain
# ---------------------------------------------------------------------------

# points within the band of a gain, sorted by phase, each with the step to
# the next one around the circle
proc band_points {results target width} {
    set members {}
    dict for {point result} $results {
        lassign $result gain phase status
        if {$status eq "ok" && abs($gain - $target) <= $width} {
            lappend members [list {*}$point $gain $phase]
        }
    }
    set members [lsort -real -index 3 $members]
    set count [llength $members]
    set stepped {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [lindex $members $index 3]
        if {$index + 1 < $count} {
            set next [lindex $members [expr {$index + 1}] 3]
        } else {
            set next [expr {[lindex $members 0 3] + 360}]
        }
        lappend stepped [list {*}[lindex $members $index] [format %.3f [expr {$next - $phase}]]]
    }
    return $stepped
}

proc code_name {code} {
    if {$code == 0} {
        return 0
    }
    return [format %+d $code]
}

proc point_name {member} {
    return "[code_name [lindex $member 0]]/[code_name [lindex $member 1]]"
}

# text and table of one band
proc band_section {number title results target width reason} {
    set members [band_points $results $target $width]
    set count [llength $members]
    if {$count < 2} {
        fail "fewer than two points lie within $width dB of [format %.3f $target] dB"
    }
    set steps [lmap member $members {lindex $member 4}]
    lassign [figures::worst_at max $steps] widest largest
    lassign [figures::worst_at min $steps] narrowest smallest
    set after_widest [lindex $members [expr {($widest + 1) % $count}]]
    set after_narrowest [lindex $members [expr {($narrowest + 1) % $count}]]

    set rows {}
    foreach member $members {
        lassign $member code_i code_q gain phase step
        lappend rows "| [code_name $code_i] | [code_name $code_q] | $gain | $phase | $step |"
    }
    return "
### $number $title

$reason The band of [format %.3f [expr {$target - $width}]] to\
[format %.3f [expr {$target + $width}]] dB holds $count points. Around the full circle,\
the largest step between neighbours is $largest deg (from code [point_name [lindex $members $widest]]\
to [point_name $after_widest]), and the smallest is $smallest deg (from code\
[point_name [lindex $members $narrowest]] to [point_name $after_narrowest]). Every phase lies within\
[format %.3f [expr {$largest / 2}]] deg of a point in the band.

The points of the band are listed below in order of phase, each with its step to the next.

| code_i | code_q | Gain (dB) | Phase (deg) | Step (deg) |
|---|---|---|---|---|
[join $rows \n]
"
}

set top_gain [lindex [dict get $results $reference] 0]
set low_gain [format %.3f [expr {$top_gain - $below_db}]]

set top_section [band_section 3.1 "At $top_gain dB" $results $top_gain $band_db \
    "This gain is that of code +15/0, state 0 of the code table at maximum gain."]
set low_section [band_section 3.2 "At $low_gain dB" $results $low_gain $band_db \
    "This gain lies $below_db dB under that of code +15/0, at about half its output amplitude."]

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

# the model bench's own figures of the eight states, for comparison
set bench_log [file join $fit_dir command.log]
set bench_text [read_text $bench_log]
set state_rows {}
for {set state 0} {$state < 8} {incr state} {
    set point [lindex $states $state]
    lassign [dict get $results $point] gain phase status
    if {$status ne "ok"} {
        fail "state $state (code [join $point /]) has no output"
    }
    foreach name {gain_db phase_deg} {
        if {![regexp -line "^model_s${state}_max_$name = (\\S+)\$" $bench_text -> bench($name)]} {
            fail "$bench_log holds no model_s${state}_max_$name"
        }
    }
    lappend state_rows "| $state | [code_name [lindex $point 0]] | [code_name [lindex $point 1]]\
        | $gain | $phase | $bench(gain_db) | $bench(phase_deg) |"
}

# cells that signoff took from their extraction
set extracted {}
set schematic {}
set cells_text [read_text [file join $fit_dir cells.spice]]
foreach cell {hoyvec_bias hoyvec_lna hoyvec_ppf hoyvec_vm hoyvec_out} {
    if {[regexp -line "^\\* $cell, extracted" $cells_text]} {
        lappend extracted $cell
    } else {
        lappend schematic $cell
    }
}
if {$extracted eq {}} {
    set netlists "every block from its schematic"
} elseif {$schematic eq {}} {
    set netlists "every block extracted from its layout"
} else {
    set netlists "[join $extracted {, }] extracted from its layout and [join $schematic {, }]\
        from their schematics"
}

if {$failures eq {}} {
    set failure_text "No point failed."
} else {
    set failure_rows [lmap point $failures {
        set status [lindex [dict get $results $point] 2]
        format "| %s | %s | %s |" [code_name [lindex $point 0]] [code_name [lindex $point 1]] $status
    }]
    set failure_text "The failed points are listed below. Their rows in the CSV file keep the status\
and leave gain and phase empty.

| code_i | code_q | Status |
|---|---|---|
[join $failure_rows \n]"
}

set csv_name [string map [list $root/ {}] $csv_path]

write_text $md_path "# Model sweep

This file is generated by `benches/sweep.tcl` (`make sweep`) and is rewritten by it, not edited. It was\
written on $date from commit $commit. The behavioural model `hoyvec_model` was fitted by the model bench\
at tt, with $netlists, and the fitted card was then run in ngspice at 2.44 GHz over every signed pair of\
I and Q codes from -15 to 15. The fixture is that of the model bench: a 100 ohm differential source, the\
mixer input load of two MIM capacitors (w=6.92 l=6.92) and 1 kohm, and the control pins behind 500 ohm.\
Gain is referred to half the EMF, and phase to code +15/0 (state 0). Every point is in\
`$csv_name`.

## 1. Points

The sweep ran [llength $points] points, of which [llength $failures] failed. A point fails when its\
output lies more than 180 dB under that of code +15/0. This is the case with code 0 on both sides,\
where no slice conducts and the model leaves only rounding error, because the logic level of a pin at\
0 V comes out near 2e-16 rather than zero.

$failure_text

## 2. Phase states

The eight states of the code table give the figures below. The last two columns are those that the\
model bench printed for its own run of the model.

| State | code_i | code_q | Gain (dB) | Phase (deg) | Bench gain (dB) | Bench phase (deg) |
|---|---|---|---|---|---|---|
[join $state_rows \n]

## 3. Phase steps at constant gain

A phase can be set at constant gain by any point whose gain lies within $band_db dB of the chosen\
gain. The step between neighbours in phase, taken around the full circle, gives the resolution.
$top_section$low_section"

puts "wrote $csv_path, $md_path ([llength $points] points, [llength $failures] failed)"
