# ---------------------------------------------------------------------------
# plots.tcl    datasheet figures from the recorded runs
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source [file join $root benches recording.tcl]
namespace import recording::*

set band_csv  runs/band.csv
set sweep_csv runs/sweep.csv
set work      build/plots

set corners   {tt ss ff}
set states    {{15 0} {11 11} {0 15} {-11 11} {-15 0} {-11 -11} {0 -15} {11 -11}}
set colours   {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #17becf}
set size_limit 100000

# every drawn block, as the Makefile builds it
set drawn [lsort [lmap script [glob -nocomplain layout/hoyvec_*.tcl] {file rootname [file tail $script]}]]
if {[llength $drawn] == 0} {
    fail "no layout script under layout/"
}
set layouts [lmap block $drawn {format build/layout/%s.gds $block}]

# the macro, and its abstract for the pin map
lappend drawn hoyvec
lappend layouts build/layout/hoyvec.gds
set lef build/layout/hoyvec.lef

foreach path [list $band_csv $sweep_csv $lef {*}$layouts] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    fail "PYTHON_EXE is not set"
}

# ---------------------------------------------------------------------------
# gnuplot
# ---------------------------------------------------------------------------

file delete -force $work
file mkdir $work

if {[auto_execok gnuplot] eq ""} {
    puts "installing gnuplot-nox"
    set ::env(DEBIAN_FRONTEND) noninteractive
    set apt_log [file join $work apt.log]
    if {[catch {exec apt-get install -y gnuplot-nox >& $apt_log}]
            && [catch {exec sh -c "apt-get update && apt-get install -y gnuplot-nox" >& $apt_log}]} {
        fail "gnuplot is missing and apt-get could not install gnuplot-nox, see $apt_log"
    }
    auto_reset
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is still missing after installing gnuplot-nox"
    }
}

proc gnuplot {name script} {
    global work
    set path [file join $work $name.gp]
    write_text $path $script
    if {[catch {exec gnuplot $path} message]} {
        fail "gnuplot failed on $path: $message"
    }
}

# ---------------------------------------------------------------------------
# CSV input
# ---------------------------------------------------------------------------

# rows of a generated CSV file as dicts, after its comment and header lines
proc read_csv {path header} {
    set lines [split [string trim [read_text $path]] \n]
    set lines [lsearch -all -inline -not -glob $lines #*]
    if {[lindex $lines 0] ne $header} {
        fail "$path does not begin with the header $header"
    }
    set names [split $header ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            fail "$path: garbled row \"$line\""
        }
        set row {}
        foreach name $names field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Band curves
# ---------------------------------------------------------------------------

set band [read_csv $band_csv corner,setting,state,level,frequency_ghz,gain_db,phase_deg]

# one data block a setting, one file a corner
foreach corner $corners {
    set blocks {}
    for {set setting 0} {$setting < 16} {incr setting} {
        set lines {}
        foreach row $band {
            if {[dict get $row corner] ne $corner || [dict get $row setting] != $setting} {
                continue
            }
            # phases are drawn from -22.5 to 337.5 deg, so that state 4 does not jump
            set phase [dict get $row phase_deg]
            if {$phase < -22.5} {
                set phase [expr {$phase + 360}]
            }
            lappend lines "[dict get $row frequency_ghz] [dict get $row gain_db] $phase"
        }
        if {[llength $lines] != 5} {
            fail "$band_csv holds [llength $lines] frequencies for setting $setting at $corner, not 5"
        }
        lappend blocks [join $lines \n]
    }
    write_text [file join $work band_$corner.dat] "[join $blocks \n\n\n]\n"
}

set styles {}
for {set state 0} {$state < 8} {incr state} {
    lappend styles "set linetype [expr {$state + 1}] lc rgb '[lindex $colours $state]' lw 1.5 pt 7 ps 0.5"
}

# gain range of the max or min settings over every corner, to half a dB
proc gain_range {level} {
    global band
    set gains [lmap row $band {
        if {[dict get $row level] ne $level} continue
        dict get $row gain_db
    }]
    set low  [expr {floor(2 * ([tcl::mathfunc::min {*}$gains] - 0.1)) / 2}]
    set high [expr {ceil(2 * ([tcl::mathfunc::max {*}$gains] + 0.1)) / 2}]
    return "\[$low:$high\]"
}

# One panel a corner and a row of panels for each entry of rows, which are
# {first_setting yrange ylabel ytics}. The key gets its own strip along the
# top, because a key drawn by one panel wraps to that panel's width.
proc band_figure {name column rows} {
    global work corners styles
    set count  [llength $rows]
    set left   0.09
    set right  0.98
    set bottom 0.10
    set top    0.85
    set gap    0.02
    set width  [expr {($right - $left - 2 * $gap) / 3}]
    set height [expr {($top - $bottom - ($count - 1) * 0.04) / $count}]

    set panels {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] first range label tics
        set upper [expr {$top - $index * ($height + 0.04)}]
        foreach corner $corners {
            set file [file join $work band_$corner.dat]
            set place [lsearch -exact $corners $corner]
            set x0 [expr {$left + $place * ($width + $gap)}]
            set plots {}
            if {$first == 0} {
                lappend plots "for \[s=0:7\] '$file' index s using 1:$column with linespoints lt s+1 dt 1"
            }
            if {$first == 8 || $count == 1} {
                lappend plots "for \[s=8:15\] '$file' index s using 1:$column with linespoints lt s-7 dt 2"
            }
            set title [expr {$index == 0 ? "set title '$corner'" : "unset title"}]
            set ylabel [expr {$place == 0 ? "set ylabel '$label'; set format y '%g'" : "unset ylabel; set format y ''"}]
            set xlabel [expr {$index == $count - 1 ? "set xlabel 'Frequency (GHz)'; set format x '%.2f'"
                : "unset xlabel; set format x ''"}]
            lappend panels "
set lmargin at screen $x0
set rmargin at screen [expr {$x0 + $width}]
set tmargin at screen $upper
set bmargin at screen [expr {$upper - $height}]
$title
$ylabel
$xlabel
set yrange $range
$tics
plot [join $plots ", \\\n     "]"
        }
    }

    gnuplot $name "set terminal pngcairo size 800,500 font 'sans,9'
set output 'doc/$name.png'
[join $styles \n]
set grid lc rgb '#d0d0d0'
set xrange \[2.395:2.485\]
set xtics 2.40,0.04,2.48
set mxtics 2
unset key
set multiplot
[join $panels \n]

# key strip
set lmargin at screen $left
set rmargin at screen $right
set tmargin at screen 0.995
set bmargin at screen [expr {$top + 0.05}]
unset title
unset xlabel
unset ylabel
unset grid
unset border
unset tics
set xrange \[0:1\]
set yrange \[0:1\]
set key center center horizontal samplen 2.5
plot for \[s=0:7\] NaN with linespoints lt s+1 dt 1 title sprintf('state %d', s), \\
     NaN with lines lc rgb 'black' dt 1 title 'max gain', \\
     NaN with lines lc rgb 'black' dt 2 title 'min gain'
unset multiplot
"
}

band_figure band_gain 2 [list \
    [list 0 [gain_range max] "Gain at max (dB)" "set ytics 0.5"] \
    [list 8 [gain_range min] "Gain at min (dB)" "set ytics 0.5"]]
band_figure band_phase 3 {
    {0 [-22.5:337.5] "Phase from setting 0 (deg)" "set ytics 0,45,315"}
}

# ---------------------------------------------------------------------------
# Constellation
# ---------------------------------------------------------------------------

set sweep [read_csv $sweep_csv code_i,code_q,gain_db,phase_deg,status]
if {[llength $sweep] != 961} {
    fail "$sweep_csv holds [llength $sweep] points, not 961"
}

# linear voltage gain along the phase
proc plane {row} {
    set magnitude [expr {pow(10, [dict get $row gain_db] / 20.0)}]
    set angle [expr {[dict get $row phase_deg] * acos(-1) / 180}]
    return [format "%.5f %.5f" [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

set points {}
set marks {}
foreach row $sweep {
    if {[dict get $row status] ne "ok"} {
        continue
    }
    lappend points [plane $row]
    set state [lsearch -exact $states [list [dict get $row code_i] [dict get $row code_q]]]
    if {$state >= 0} {
        lappend marks "[plane $row] $state"
    }
}
if {[llength $marks] != 8} {
    fail "$sweep_csv holds [llength $marks] of the eight states"
}
write_text [file join $work constellation.dat] "[join $points \n]\n"
write_text [file join $work states.dat] "[join [lsort -integer -index 2 $marks] \n]\n"

gnuplot constellation "set terminal pngcairo size 600,600 font 'sans,9'
set output 'doc/constellation.png'
set size ratio -1
set grid lc rgb '#d0d0d0'
set xrange \[-11:11\]
set yrange \[-11:11\]
set xtics 2
set ytics 2
set xlabel 'I (V/V)'
set ylabel 'Q (V/V)'
set key below horizontal
set style textbox opaque noborder margins 1,1
plot '[file join $work constellation.dat]' using 1:2 with points pt 7 ps 0.35 lc rgb '#808080' \\
         title 'model, every code', \\
     '[file join $work states.dat]' using 1:2 with points pt 6 ps 1.6 lw 2 lc rgb '#d62728' \\
         title 'table states', \\
     '' using (\$1 * 1.13):(\$2 * 1.13):(sprintf('%d', \$3)) with labels boxed tc rgb '#d62728' notitle
"

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

foreach block $drawn gds $layouts {
    if {[catch {exec $::env(PYTHON_EXE) layout/plot.py $gds doc/${block}_layout.png >@ stdout 2>@ stderr}]} {
        fail "layout/plot.py failed on $gds"
    }
}

# ---------------------------------------------------------------------------
# Pin map
# ---------------------------------------------------------------------------

# A pin is drawn wherever its LEF geometry meets the macro's lower or upper
# edge, as {name edge x}, so a net with two ways in shows both.
set text [read_text $lef]
if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]
        || ![regexp {ORIGIN\s+([-0-9.]+)\s+([-0-9.]+)} $text -> origin_x origin_y]} {
    fail "$lef gives no SIZE or ORIGIN"
}
set pins {}
set names {}
set name ""
foreach line [split $text \n] {
    if {[regexp {^\s*PIN (\S+)} $line -> opened]} {
        set name $opened
        lappend names $name
        set seen {}
    } elseif {$name ne "" && [regexp "^\\s*END $name\\s*$" $line]} {
        if {$seen eq ""} {
            fail "$lef: pin $name does not reach the lower or upper edge"
        }
        set name ""
    } elseif {$name ne ""
            && [regexp {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $line -> x1 y1 x2 y2]} {
        set x [expr {round(($x1 + $x2) / 2.0 + $origin_x)}]
        if {abs($y1 + $origin_y) < 0.01} {
            set edge bottom
        } elseif {abs($y2 + $origin_y - $height) < 0.01} {
            set edge top
        } else {
            continue
        }
        if {[list $edge $x] ni $seen} {
            lappend seen [list $edge $x]
            lappend pins [list $name $edge [expr {($x1 + $x2) / 2.0 + $origin_x}]]
        }
    }
}
if {[llength $names] != 18} {
    fail "$lef holds [llength $names] pins, expected 18"
}

# The twelve control pins lie 0.8 um apart, so they share one label.
set controls {}
set labels {}
set points {}
foreach pin $pins {
    lassign $pin name edge x
    set y [expr {$edge eq "top" ? $height : 0}]
    lappend points "$x $y"
    if {[regexp {^[IQ]_} $name]} {
        lappend controls $x
        continue
    }
    if {$edge eq "top"} {
        # the two outputs stand 4 um apart, so their labels go either side
        set side [expr {[string match *_P $name] ? -1 : 1}]
        set align [expr {$side < 0 ? "right" : "left"}]
        lappend labels "set label '$name' at [expr {$x + 3 * $side}],[expr {$height + 8}] $align font ',8'"
    } else {
        lappend labels "set label '$name' at $x,-4 rotate by 90 right font ',8'"
    }
}
set middle [expr {([tcl::mathfunc::min {*}$controls] + [tcl::mathfunc::max {*}$controls]) / 2.0}]
lappend labels "set label 'I_B0 .. Q_SGN_B' at $middle,-4 rotate by 90 right font ',8'"
write_text [file join $work pins.dat] "[join $points \n]\n"

gnuplot pins "set terminal pngcairo size 600,600 font 'sans,9' noenhanced
set output 'doc/hoyvec_pins.png'
set size ratio -1
set xrange \[-40:[expr {$width + 40}]\]
set yrange \[-95:[expr {$height + 70}]\]
set xlabel 'x (um)'
set ylabel 'y (um)'
set object 1 rect from 0,0 to $width,$height fc rgb '#e8eef8' fs solid border lc rgb '#303030'
[join $labels \n]
unset key
plot '[file join $work pins.dat]' using 1:2 with points pt 5 ps 0.8 lc rgb '#d03030'"

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

foreach name [list band_gain band_phase constellation hoyvec_pins {*}[lmap block $drawn {format %s_layout $block}]] {
    set path doc/$name.png
    if {![file exists $path]} {
        fail "$path was not written"
    }
    if {[file size $path] > $size_limit} {
        fail "$path takes [file size $path] bytes, over $size_limit"
    }
    puts "wrote $path ([file size $path] bytes)"
}
