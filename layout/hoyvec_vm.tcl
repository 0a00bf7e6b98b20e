# ---------------------------------------------------------------------------
# hoyvec_vm.tcl    vm core drawn on the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
open_block hoyvec_vm

# ---------------------------------------------------------------------------
# Sizes from the schematics
# ---------------------------------------------------------------------------

set slice_devices [read_devices [file join $root circuits hoyvec_slice.spice]]
set core_devices  [read_devices [file join $root circuits hoyvec_vm.spice]]

lassign [mos_size TAIL  $slice_devices] tail_w tail_l tail_nf
lassign [mos_size SW    $slice_devices] switch_w switch_l switch_nf
lassign [mos_size PP    $slice_devices] pair_w pair_l pair_nf
lassign [mos_size Q1    $slice_devices] quad_w quad_l quad_nf
lassign [mos_size PU    $slice_devices] pullup_w pullup_l pullup_nf
lassign [mos_size DIODE $core_devices]  diode_w diode_l diode_nf

set load_params [dict get $core_devices RP1]
set load_w [dict get $load_params w]
set load_l [dict get $load_params l]

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Units on the array: {row column I/Q bit}. Row 1 is row 0 turned about the
# centre of the array, so each pair of units shares the array's centroid.
set columns 15
set units {{0 7 I 0} {1 7 Q 0}}
set order [list 6 8 5 9 4 10 3 11 2 12 1 13 0 14]
set bits  [list 3 2 3 1 3 2 3]
foreach column $order index [lsearch -all $order *] {
    set type [expr {$index % 2 ? "Q" : "I"}]
    set bit  [lindex $bits [expr {$index / 2}]]
    lappend units [list 0 $column $type $bit]
    lappend units [list 1 [expr {$columns - 1 - $column}] $type $bit]
}

# Two straps share each finger, one near either end.
foreach {device width} [list tail $tail_w switch $switch_w pair $pair_w quad $quad_w diode $diode_w] {
    if {$width < 1.0} {
        error "$device fingers of $width um leave no room for two straps"
    }
}

# finger pitch of the generators, which short gates widen for their contacts
proc finger_pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# quad pitch sets the slice tracks
set quad_span  [expr {$quad_nf * [finger_pitch $quad_l] + 0.29}]
set quad_pitch [expr {$quad_span + 0.45}]
set track_vss  [expr {1.5 * $quad_pitch + 0.7}]
set pitch      [expr {2 * $track_vss + 0.7}]

set tail_per_row [expr {int(($pitch - 1.3) / [finger_pitch $tail_l])}]
set tail_rows    [expr {int(ceil(double($tail_nf) / $tail_per_row))}]

if {$pullup_nf != 1} {
    error "the pull-up is drawn as one finger, not $pullup_nf"
}

set gap          0.35
set bus_pitch    0.8
set bus_width    0.4
set input_step   2.2
set sum_width    0.6
set sum_gap      1.0
set sum_space    3.0
set riser        0.34

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

# Every shape is drawn in a frame {x0 y0 sy}: x adds x0, y maps to y0 + sy y.
set frame {0 0 1}

proc world {x y} {
    lassign $::frame x0 y0 sy
    return [list [expr {$x0 + $x}] [expr {$y0 + $sy * $y}]]
}

proc via2 {x y} {
    square m2 $x $y 0.38 0.28
    square m3 $x $y $::riser 0.34
    square via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    square via3 $x $y 0.32 0.32
}

# Net landings {net x y kind}, joined later by m3 risers. A kind of "end"
# only sets where a riser ends, with no via.
set landings {}
proc land {net x y kind} {
    lassign [world $x $y] ax ay
    lappend ::landings [list $net $ax $ay $kind]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

proc place {instance generator x y args} {
    lassign [world $x $y] ax ay
    box values [um $ax] [um $ay] [um $ax] [um $ay]
    magic::gencell sky130::$generator $instance {*}$args
    select cell $instance
    return [centre_selection $ax $ay]
}

# One nfet at (x, y) with its stripes strapped in m2. Even and odd are
# {net x} for the even and odd stripes, the strap running to x. Gate is
# {net x side}: the gate row on that side (1 up, -1 down) is tied in poly
# and m1 and landed at x, or left for the caller when net is empty.
proc nfet {instance x y w l nf even odd gate} {
    set size  [place $instance sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf $nf guard 0]
    set pitch [expr {([lindex $size 0] - 0.29) / $nf}]
    set half  [expr {$w / 2.0}]
    set offset [expr {$half - 0.2}]

    # stripes
    foreach parity {0 1} spec [list $even $odd] ystrap [list [expr {$y - $offset}] [expr {$y + $offset}]] {
        lassign $spec net xland
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            lappend xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
        foreach xstripe $xs {
            via1 $xstripe $ystrap v
        }
        set low  [expr {min([tcl::mathfunc::min {*}$xs], $xland) - 0.16}]
        set high [expr {max([tcl::mathfunc::max {*}$xs], $xland) + 0.16}]
        rect m2 $low [expr {$ystrap - 0.16}] $high [expr {$ystrap + 0.16}]
        land $net $xland $ystrap via2
    }

    # gate row
    lassign $gate net xland side
    set ygate [expr {$y + $side * ($half + 0.275)}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last  [expr {$x + ($nf / 2.0 - 0.5) * $pitch}]
    set head  [expr {max($l, 0.33) / 2.0}]
    rect poly [expr {$first - $head}] [expr {$ygate - 0.165}] [expr {$last + $head}] [expr {$ygate + 0.165}]
    set low  [expr {$first - 0.145}]
    set high [expr {$last + 0.145}]
    if {$net ne ""} {
        set low  [expr {min($low, $xland - 0.16)}]
        set high [expr {max($high, $xland + 0.16)}]
    }
    rect m1 $low [expr {$ygate - 0.115}] $high [expr {$ygate + 0.115}]
    set yfree [expr {$y - $side * ($half + 0.275)}]
    rect m1 [expr {$first - 0.145}] [expr {$yfree - 0.115}] [expr {$last + 0.145}] [expr {$yfree + 0.115}]
    if {$net ne ""} {
        via1 $xland $ygate h
        land $net $xland $ygate via2
    }
    return $ygate
}

# p-tap strip across the slice, landed on both ground tracks
proc ptap {y x1 x2 xs} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li  $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    foreach x $xs {
        rect li [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
        square m1 $x $y 0.32 0.26
        square mcon $x $y 0.17 0.17
        via1 $x $y h
        land VSS $x $y via2
    }
}

# n-tap strip in its own n-well, strapped in m1
proc ntap {y x1 x2 xs} {
    rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li  $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1  $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    foreach x $xs {
        via1 $x $y h
        land VDD $x $y via2
    }
}

# One-finger pfet above the n-tap strip at ytap, its gate contact on the
# far side. The right stripe is the source, tied down to the strip. Drain
# and gate are {net x} landings, or empty to tie them to the strip too.
# The offsets are those of the generator's cell, which is centred on its
# well and gate contact rather than on its diffusion.
proc pfet {instance x y w l ytap drain gate} {
    place $instance sky130_fd_pr__pfet_01v8 $x $y w $w l $l nf 1 guard 0 \
        {*}[expr {[lindex $::frame 2] > 0 ? {botc 0} : {topc 0}}]
    set stripe [expr {$l / 2.0 + 0.145}]
    set ydiff  [expr {$y - 0.095}]
    set ygate  [expr {$y + 0.225 + $w / 2.0}]
    set source [expr {$x + $stripe}]
    if {$drain eq ""} {
        rect m1 [expr {$x - $stripe - 0.115}] $ytap [expr {$source + 0.115}] [expr {$ygate + 0.115}]
        return
    }
    rect m1 [expr {$source - 0.115}] $ytap [expr {$source + 0.115}] $ydiff

    foreach {net xland} $drain {}
    via1 [expr {$x - $stripe}] $ydiff v
    rect m2 [expr {min($x - $stripe, $xland) - 0.16}] [expr {$ydiff - 0.13}] \
            [expr {max($x - $stripe, $xland) + 0.16}] [expr {$ydiff + 0.13}]
    land $net $xland $ydiff via2

    foreach {net xland} $gate {}
    via1 $x $ygate h
    rect m2 [expr {min($x, $xland) - 0.16}] [expr {$ygate - 0.13}] \
            [expr {max($x, $xland) + 0.16}] [expr {$ygate + 0.13}]
    land $net $xland $ygate via2
}

# ---------------------------------------------------------------------------
# Slice
# ---------------------------------------------------------------------------

proc device_half {w} {
    return [expr {$w / 2.0 + 0.475}]
}

# local heights of the slice, from the ground strip up to the quads
set y 0.0
set strip_y [list [expr {$y + 0.3}]]
set y [expr {$y + 0.6 + 0.3}]
set tail_y {}
for {set row 0} {$row < $tail_rows} {incr row} {
    set h [device_half $tail_w]
    lappend tail_y [expr {$y + $h}]
    set y [expr {$y + 2 * $h + $gap}]
}
lappend strip_y [expr {$y + 0.3}]
set y [expr {$y + 0.9}]
set h [device_half $switch_w]
set switch_y [expr {$y + $h}]
set y [expr {$y + 2 * $h + $gap}]

# pull-up band: n-well with its tap strip, the pfet above it
set well_low  $y
set ntap_y    [expr {$y + 0.43}]
set pullup_y  [expr {$ntap_y + 0.615 + $pullup_w / 2.0}]
set well_high [expr {$pullup_y + 0.405 + $pullup_w / 2.0}]
set y [expr {$well_high + 0.34}]

# input bus tracks below the pair gates, track 0 the farthest from them
set input_tracks {}
for {set track 0} {$track < 4} {incr track} {
    lappend input_tracks [expr {$y + 0.3 + $input_step * $track}]
}
set y [expr {[lindex $input_tracks end] + 0.5}]

set h [device_half $pair_w]
set pair_y [expr {$y + $h}]
set y [expr {$y + 2 * $h + $gap}]
set upper_strip [expr {$y + 0.3}]
set y [expr {$y + 0.9}]

# sign buses between the pair and the quads, away from the summing risers
set sign_y [expr {$y + 0.2}]
set y [expr {$sign_y + 3 * $bus_pitch + 1.8}]
set h [device_half $quad_w]
set quad_y [expr {$y + $h}]
set row_top [expr {$y + 2 * $h}]

# net and landing x of a slice terminal, from the caller's nets and tracks
proc pin {key} {
    upvar 1 nets nets tracks tracks
    return [list [dict get $nets $key] [dict get $tracks $key]]
}

proc pin_at {key x} {
    upvar 1 nets nets
    return [list [dict get $nets $key] $x]
}

# Quads as {device drain source gate} from left to right. The outer pair
# drains to the summing bus next to the row and the inner pair, merged on
# one riser, to the far bus, so each slice crosses the near bus once. The
# merged risers of the two rows sit on opposite sides of the column centre
# so that they do not meet in the channel.
set quad_order {
    0 {quad1 SUMP DRAINP SGN quad3 SUMN DRAINP SGN_B quad2 SUMN DRAINN SGN quad4 SUMP DRAINN SGN_B}
    1 {quad3 SUMN DRAINP SGN_B quad1 SUMP DRAINP SGN quad4 SUMP DRAINN SGN_B quad2 SUMN DRAINN SGN}
}

# unit of the vector modulator; type I or Q, or "" for a dummy
proc slice {name type bit row} {
    global tail_w tail_l tail_nf tail_rows tail_y
    global switch_w switch_l switch_nf switch_y
    global pullup_w pullup_l pullup_y ntap_y well_low well_high
    global pair_w pair_l pair_nf pair_y
    global quad_w quad_l quad_nf quad_y quad_pitch quad_order
    global track_vss strip_y upper_strip pitch

    set q $quad_pitch
    if {$type eq "I"} {
        set nets [dict create INP IP INN IN SGN I_SGN SGN_B I_SGN_B BIT I_B$bit]
    } else {
        set nets [dict create INP QP INN QN SGN Q_SGN SGN_B Q_SGN_B BIT Q_B$bit]
    }
    dict set nets NBIAS IB_VM
    dict set nets SUMP SUMP
    dict set nets SUMN SUMN
    foreach inner {TAIL SOURCE DRAINP DRAINN} {
        dict set nets $inner ${name}_$inner
    }

    # x of every landing; a dummy lands all but its tap strip on the left ground track
    set tracks [dict create VSS -$track_vss NBIAS [expr {1.5 * $q}] BIT [expr {-1.5 * $q}] \
        TAIL 0.35 SOURCE 0.0 INP -$q INN $q DRAINP -$q DRAINN $q]
    set left  [expr {-$pitch / 2.0}]
    set right [expr {$pitch / 2.0}]
    if {$type eq ""} {
        foreach key [dict keys $tracks] {
            dict set tracks $key -$track_vss
        }
        foreach key [dict keys $nets] {
            dict set nets $key VSS
        }
        ptap $upper_strip $left $right [list -$track_vss $track_vss]
    } else {
        # Tie the strip under the quads through the dummies at the row's ends,
        # so that no ground riser crosses the input buses.
        ptap $upper_strip $left $right {}
    }
    foreach y $strip_y {
        ptap $y $left $right [list -$track_vss $track_vss]
    }

    # tail rows
    set fingers_left $tail_nf
    for {set index 0} {$index < $tail_rows} {incr index} {
        set fingers [expr {int(ceil(double($fingers_left) / ($tail_rows - $index)))}]
        set fingers_left [expr {$fingers_left - $fingers}]
        nfet ${name}_tail$index 0 [lindex $tail_y $index] $tail_w $tail_l $fingers \
            [list VSS [dict get $tracks VSS]] [pin TAIL] [concat [pin NBIAS] 1]
    }

    # bit switch and source pull-up; the row's n-tap strip is fed from the dummies
    nfet ${name}_switch 0 $switch_y $switch_w $switch_l $switch_nf \
        [pin TAIL] [pin SOURCE] [concat [pin BIT] 1]
    rect nwell [expr {$left - 0.2}] $well_low [expr {$right + 0.2}] $well_high
    if {$type eq ""} {
        ntap $ntap_y $left $right [list $q]
        pfet ${name}_pullup -$q $pullup_y $pullup_w $pullup_l $ntap_y "" ""
    } else {
        ntap $ntap_y $left $right {}
        pfet ${name}_pullup -$q $pullup_y $pullup_w $pullup_l $ntap_y [pin SOURCE] [pin BIT]
    }

    # input pair, gates facing the input buses
    nfet ${name}_pairp -$q $pair_y $pair_w $pair_l $pair_nf \
        [pin SOURCE] [pin DRAINP] [concat [pin INP] -1]
    nfet ${name}_pairn $q $pair_y $pair_w $pair_l $pair_nf \
        [pin SOURCE] [pin DRAINN] [concat [pin INN] -1]

    # sign quad, gates down to the sign buses
    foreach {device drain source gate} [dict get $quad_order $row] position {-1.5 -0.5 0.5 1.5} {
        set x [expr {$position * $q}]
        set xdrain [expr {abs($position) > 1 ? $x : $row == 0 ? -0.5 * $q : 0.5 * $q}]
        set xgate  $x
        if {$type eq ""} {
            set xdrain -$track_vss
            set xgate  -$track_vss
        }
        nfet ${name}_$device $x $quad_y $quad_w $quad_l $quad_nf \
            [pin $source] [pin_at $drain $xdrain] [concat [pin_at $gate $xgate] -1]
    }
}

# ---------------------------------------------------------------------------
# Buses
# ---------------------------------------------------------------------------

# bus rows in row-0 local height; row 1 mirrors them about the channel axis
set lower_buses [list VSS VDD IB_VM I_B0 I_B1 I_B2 I_B3 Q_B0 Q_B1 Q_B2 Q_B3]
set input_buses [list IP IN QP QN]
set sign_buses  [list I_SGN I_SGN_B Q_SGN Q_SGN_B]

set bus_y [dict create]
foreach net $lower_buses index [lsearch -all $lower_buses *] {
    dict set bus_y $net [expr {0.8 + $bus_pitch * $index}]
}
foreach net $sign_buses index [lsearch -all $sign_buses *] {
    dict set bus_y $net [expr {$sign_y + $bus_pitch * $index}]
}
# summing buses kept well apart, because their coupling counts twice
set sum_offset [expr {($sum_width + $sum_space) / 2.0}]
set axis [expr {$row_top + $sum_gap + $sum_width / 2 + $sum_offset}]
set sum_y [dict create SUMP [expr {$axis - $sum_offset}] SUMN [expr {$axis + $sum_offset}]]
set row_nets [concat $lower_buses $input_buses $sign_buses]

proc row_frame {row x} {
    if {$row == 0} {
        return [list $x 0.0 1]
    }
    return [list $x [expr {2 * $::axis}] -1]
}

# Input buses on their tracks from track 0 up, under the I and under the Q
# slices of row 0. Row 1 takes each order reversed, so that I and Q meet the
# same number of riser crossings over the two rows. The two sides of a pair
# never run side by side, because their coupling counts twice on the
# differential signal and loads the filter outputs most. The I buses trade
# tracks where a row's I slices meet its Q slices, so that over the two rows
# each Q bus runs beside IP and beside IN for about the same length and its
# coupling cancels on the differential I signal.
set input_order [dict create I {IP QP IN QN} Q {IN QP IP QN}]

set column_type [dict create]
foreach unit $units {
    lassign $unit row column type
    dict set column_type $row $column $type
}

proc input_order {row type} {
    set order [dict get $::input_order $type]
    return [expr {$row == 0 ? $order : [lreverse $order]}]
}

# slice type that a row's input buses serve at x
proc input_type {row x} {
    set column [expr {min(max(round($x / $::pitch - 1), 0), $::columns - 1)}]
    return [dict get $::column_type $row $column]
}

proc track_at {row track} {
    set y [lindex $::input_tracks $track]
    return [expr {$row == 0 ? $y : 2 * $::axis - $y}]
}

# absolute height of a bus in a row, at x for the input buses
proc bus_at {row net {x ""}} {
    if {[dict exists $::sum_y $net]} {
        return [dict get $::sum_y $net]
    }
    if {$net in $::input_buses} {
        if {$x eq ""} {
            error "input bus $net needs an x"
        }
        return [track_at $row [lsearch -exact [input_order $row [input_type $row $x]] $net]]
    }
    set y [dict get $::bus_y $net]
    return [expr {$row == 0 ? $y : 2 * $::axis - $y}]
}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

load hoyvec_vm

proc column_x {column} {
    return [expr {($column + 1) * $::pitch}]
}

foreach unit $units {
    lassign $unit row column type bit
    set frame [row_frame $row [column_x $column]]
    slice [string tolower $type]${bit}_r${row}c$column $type $bit $row
}
foreach row {0 1} {
    foreach column [list -1 $columns] side {left right} {
        set frame [row_frame $row [column_x $column]]
        slice dummy_r${row}_$side "" 0 $row
    }
}
set frame {0 0 1}

# slice landings on the bus nets get a via3 at the bus of their row
set array_left  [expr {[column_x -1] - $pitch / 2.0}]
set array_right [expr {[column_x $columns] + $pitch / 2.0}]
set bus_landings {}
foreach landing $landings {
    lassign $landing net x y
    if {[lsearch -exact [concat $row_nets SUMP SUMN] $net] < 0} continue
    set row [expr {$y < $axis ? 0 : 1}]
    lappend bus_landings [list $net $x [bus_at $row $net $x] via3 $row]
}
set landings [concat $landings $bus_landings]

# ---------------------------------------------------------------------------
# Joins, diode and load
# ---------------------------------------------------------------------------

# Each row bus meets its twin on an m3 join. Control joins sit left of the
# array, input joins right of it and wider apart, away from the control nets.
# Input and summing buses start at the first column's risers.
set first_riser [expr {[column_x 0] - 1.5 * $quad_pitch - 0.5}]
set control_nets [concat $lower_buses $sign_buses]
set join_x [dict create]
foreach net $control_nets index [lsearch -all $control_nets *] {
    dict set join_x $net [expr {$array_left - 0.8 - $bus_pitch * $index}]
}
foreach net $input_buses index [lsearch -all $input_buses *] {
    dict set join_x $net [expr {$array_right + 1.0 + 2.0 * $index}]
}
set joins_left  [expr {$array_left - 0.8 - $bus_pitch * [llength $control_nets]}]
set joins_right [expr {$array_right + 1.0 + 2.0 * [llength $input_buses]}]
foreach net $control_nets {
    set x [dict get $join_x $net]
    foreach row {0 1} {
        set y [bus_at $row $net]
        lappend landings [list $net $x $y via3]
        rect m4 [expr {$x - 0.2}] [expr {$y - $bus_width / 2}] $array_right [expr {$y + $bus_width / 2}]
    }
}

# A ground riser from the lower VSS bus runs between the joins of IN and QP,
# the one I-to-Q pair of neighbours, because they would otherwise couple by
# 1.35 fF over the height between the rows.
set shield_x [expr {([dict get $join_x IN] + [dict get $join_x QP]) / 2.0}]
set y [bus_at 0 VSS]
rect m4 $array_right [expr {$y - $bus_width / 2}] [expr {$shield_x + 0.2}] [expr {$y + $bus_width / 2}]
lappend landings [list VSS $shield_x $y via3] [list VSS $shield_x [expr {[track_at 1 0] + 0.2}] end]

# unit-current diode under the joins
set diode_x [expr {([dict get $join_x VSS] + [dict get $join_x IB_VM]) / 2.0}]
set diode_y [expr {-0.9 - [device_half $diode_w]}]
nfet diode $diode_x $diode_y $diode_w $diode_l $diode_nf \
    [list VSS [dict get $join_x VSS]] [list IB_VM [dict get $join_x IB_VM]] [list IB_VM [dict get $join_x IB_VM] 1]
ptap [expr {$diode_y - [device_half $diode_w] - 0.6}] \
    [expr {$joins_left - 0.2}] [expr {$array_left - 0.4}] [list [dict get $join_x VSS]]

# summing load, legs in the order P N N P
set load_pitch [expr {$load_w + 1.8}]
set load_x0 [expr {$joins_right + 1.0 + $load_w / 2.0}]
# the generator's head contacts sit l/2 + 1 um either side of the leg centre
set head_y [expr {$load_l / 2.0 + 1.0}]
set load_y [expr {$axis + $head_y}]
set legs {RP1 SUMP RN1 SUMN RN2 SUMN RP2 SUMP}
set load_generator [format sky130_fd_pr__res_high_po_%s [string map {. p} [format %.2f $load_w]]]
set index 0
foreach {leg net} $legs {
    set x [expr {$load_x0 + $index * $load_pitch}]
    place [string tolower $leg] $load_generator $x $load_y w $load_w l $load_l guard 0
    set half [expr {$load_w / 2.0 - 0.2}]
    rect m2 [expr {$x - $half}] [expr {$axis - 0.2}] [expr {$x + $half}] [expr {$axis + 0.2}]
    rect m3 [expr {$x - $half}] [expr {$axis - 0.2}] [expr {$x + $half}] [expr {$axis + 0.2}]
    rect via1 [expr {$x - $half + 0.03}] [expr {$axis - 0.13}] [expr {$x + $half - 0.03}] [expr {$axis + 0.13}]
    rect via2 [expr {$x - $half + 0.05}] [expr {$axis - 0.14}] [expr {$x + $half - 0.05}] [expr {$axis + 0.14}]
    set y [dict get $sum_y $net]
    rect m3 [expr {$x - 0.5}] $axis [expr {$x + 0.5}] [expr {$y + ($y > $axis ? 0.3 : -0.3)}]
    rect via3 [expr {$x - 0.4}] [expr {$y - 0.16}] [expr {$x + 0.4}] [expr {$y + 0.16}]
    incr index
}
set load_right [expr {$load_x0 + ($index - 1) * $load_pitch + $load_w / 2.0}]
foreach net {SUMP SUMN} {
    set y [dict get $sum_y $net]
    rect m4 $first_riser [expr {$y - $sum_width / 2}] $load_right [expr {$y + $sum_width / 2}]
}

# supply bar across the heads of the legs, joined to the lower supply bus
set vdd_y [expr {$load_y + $head_y}]
set vdd_x [expr {$load_right + 1.0}]
rect m1 [expr {$load_x0 - $load_w / 2.0 + 0.02}] [expr {$vdd_y - 1.0}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + 1.0}]
via1 $vdd_x $vdd_y h
lappend landings [list VDD $vdd_x $vdd_y via2] [list VDD $vdd_x [bus_at 0 VDD] via3]
set y [bus_at 0 VDD]
rect m4 $array_right [expr {$y - $bus_width / 2}] [expr {$vdd_x + 0.2}] [expr {$y + $bus_width / 2}]

# ---------------------------------------------------------------------------
# Input buses
# ---------------------------------------------------------------------------

# m4 piece of an input bus on a track of the current row
proc bus_piece {track x1 x2} {
    set y [lindex $::input_tracks $track]
    rect m4 $x1 [expr {$y - $::bus_width / 2}] $x2 [expr {$y + $::bus_width / 2}]
}

# Where two buses trade tracks between columns, the one bound for the higher
# track jogs on m3 at the column edge. The other leaves its track a step to
# the left, passes under the jog on an m2 bridge half a track above its new
# track, and lands on that track a step to the right.
set crossover_step 1.0
foreach row {0 1} {
    set frame [row_frame $row 0.0]
    set order [input_order $row [dict get $column_type $row 0]]
    set start [dict create]
    foreach net $input_buses {
        dict set start $net $first_riser
    }
    for {set column 1} {$column < $columns} {incr column} {
        set next [input_order $row [dict get $column_type $row $column]]
        set moved {}
        foreach net $order {
            if {[lsearch -exact $next $net] != [lsearch -exact $order $net]} {
                lappend moved $net
            }
        }
        if {[llength $moved] == 0} continue
        if {[llength $moved] != 2} {
            error "input buses [join $moved {, }] cannot trade tracks at one crossover"
        }
        lassign $moved rising falling
        set low  [lsearch -exact $order $rising]
        set high [lsearch -exact $order $falling]
        set x [expr {[column_x $column] - $pitch / 2.0}]
        set left   [expr {$x - $crossover_step}]
        set right  [expr {$x + $crossover_step}]
        set bridge [expr {[lindex $input_tracks $low] + $input_step / 2.0}]

        # rising bus
        bus_piece $low [dict get $start $rising] [expr {$x + 0.2}]
        land $rising $x [lindex $input_tracks $low] via3
        land $rising $x [lindex $input_tracks $high] via3
        dict set start $rising [expr {$x - 0.2}]

        # falling bus
        bus_piece $high [dict get $start $falling] [expr {$left + 0.2}]
        land $falling $left [lindex $input_tracks $high] via3
        land $falling $left $bridge via2
        rect m2 [expr {$left - 0.19}] [expr {$bridge - 0.14}] [expr {$right + 0.19}] [expr {$bridge + 0.14}]
        land $falling $right $bridge via2
        land $falling $right [lindex $input_tracks $low] via3
        dict set start $falling [expr {$right - 0.2}]

        set order $next
    }

    # on to the joins
    foreach net $input_buses {
        set x [dict get $join_x $net]
        set track [lsearch -exact $order $net]
        bus_piece $track [dict get $start $net] [expr {$x + 0.2}]
        land $net $x [lindex $input_tracks $track] via3
    }
}
set frame {0 0 1}

# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------

# one m3 riser per net and x, from its lowest to its highest landing
set groups [dict create]
foreach landing $landings {
    lassign $landing net x y kind side
    if {$side eq ""} {
        set side [expr {$x < $array_left || $x > $array_right ? "join" : $y < $axis ? 0 : 1}]
    }
    dict lappend groups [list $net [format %.3f $x] $side] [list $y $kind]
}
set spans {}
dict for {key points} $groups {
    lassign $key net x
    set ys [lmap point $points {lindex $point 0}]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach span $spans {
        lassign $span other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < $riser + 0.3 && $low < $ohigh + 0.3 && $olow < $high + 0.3} {
            error "riser $net at x $x ($low to $high) meets $other ($olow to $ohigh)"
        }
    }
    lappend spans [list $net $x $low $high]
    rect m3 [expr {$x - $riser / 2}] $low [expr {$x + $riser / 2}] $high
    foreach point $points {
        lassign $point y kind
        if {$kind eq "via2"} {
            via2 $x $y
        } elseif {$kind eq "via3"} {
            via3 $x $y
        }
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

foreach net $row_nets {
    set x [dict get $join_x $net]
    port_label $net metal3 $x [bus_at 0 $net $x]
}
foreach net {SUMP SUMN} {
    port_label $net metal4 [expr {$first_riser + 0.3}] [dict get $sum_y $net]
}
port_label VDD metal1 [expr {$load_x0}] $vdd_y

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

close_block hoyvec_vm
