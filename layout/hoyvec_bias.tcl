# ---------------------------------------------------------------------------
# hoyvec_bias.tcl    bias block drawn on the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
open_block hoyvec_bias

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------

set devices [read_devices [file join $root circuits hoyvec_bias.spice]]

# The arrays are drawn in two-finger units of two finger sizes: a long one
# for the pmos mirror of the beta multiplier and its copies, a short one for
# the nmos pair, the output-current loop and the error amplifier. Every
# device of a group must share its group's size and have an even finger
# count.
set unit_size [dict create]
foreach {group names} {long {M3 M4 M5 M6 M8} short {M1 M2 M7 MS MA1 MA2}} {
    foreach name $names {
        lassign [mos_size $name] w l nf
        if {![dict exists $unit_size $group]} {
            dict set unit_size $group [list $w $l]
        }
        lassign [dict get $unit_size $group] unit_w unit_l
        if {$w != $unit_w || $l != $unit_l || $nf % 2} {
            error "X$name ($w x $l, $nf fingers) does not fit the $unit_w x $unit_l two-finger unit"
        }
        set units($name) [expr {$nf / 2}]
    }
}
lassign [dict get $unit_size short] unit_w unit_l
foreach name {MA0 MA3 MA4 MS3} {
    lassign [mos_size $name] w l nf
    if {$w != $unit_w || $l != $unit_l || $nf != 1} {
        error "X$name is drawn as one finger of the short size"
    }
}
if {$units(MA1) != 2 || $units(MA2) != 2} {
    error "the error amplifier pair is drawn as ABBA, which needs two units each"
}
foreach {one other} {M3 M4 M3 M5 M3 M8 M3 M7 M3 MS} {
    if {$units($one) != $units($other)} {
        error "X$other has $units($other) units, X$one $units($one), and the array gives each the same"
    }
}

lassign [mos_size CO] decap_w decap_l decap_nf
set decap_count [dict get $devices CO m]

lassign [plain_size CA]  loop_cap_w loop_cap_l
lassign [plain_size CV1] vcm_cap_w vcm_cap_l

# The MIM generator stops at 30 um, so XCA is a 2 x 2 array of quarter units,
# which LVS merges by area.
set amp_cap_w [expr {$loop_cap_w / 2.0}]
set amp_cap_l [expr {$loop_cap_l / 2.0}]
if {$amp_cap_w > 30 || $amp_cap_l > 30 || $vcm_cap_w > 30 || $vcm_cap_l > 30} {
    error "a MIM unit exceeds the generator's 30 um"
}

# XRO2 is drawn as three equal segments in series, which LVS merges. By the
# kit model's head resistance, the two extra heads add about 0.4 kohm to its
# 40 kohm.
set divider_segments 3

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Bands from the bottom: the VCM_OUT decoupling array, the resistor rows,
# the two MIMs, then the transistor rows. Every net but the rails runs on
# its own metal 3 spine in the channel on the left, where the outputs leave
# the block, and the rows reach the spines on metal 2 tracks. VSS runs up
# the right edge and VDD beside it and along the top, both on metal 3.
set spine_nets {VCM_OUT IB_LNA IB_VM IB_OUT VCM_VM PG NG NS SU VX NR1 VD NA PO VS}
set spine_pitch 1.0
set spine_width 0.4
set spine_x [dict create]
foreach net $spine_nets index [lsearch -all $spine_nets *] {
    dict set spine_x $net [expr {1.5 + $index * $spine_pitch}]
}
set content_x 17.5

set width      119.0
set vss_rail   [list 116.0 119.0]
set vdd_rail   [list 111.5 114.5]
set rail_track [dict create VSS 117.5 VDD 113.0]

# decoupling array
set decap_columns 6
set decap_rows    [expr {$decap_count / $decap_columns}]
if {$decap_rows * $decap_columns != $decap_count} {
    error "XCO m=$decap_count does not fill $decap_columns columns"
}
set decap_x0    3.2
set decap_gap   1.1
set decap_pitch 11.3
set decap_y0    5.8

# resistor rows, bottom up
set resistor_y0  115.0
set wide_pitch   3.3
set narrow_pitch 2.5
set resistor_gap 1.0

# MIMs
set mim_y0  141.0
set mim_gap 2.0

# transistor rows
set track_pitch 0.5
set track_width 0.26
set row_gap     0.45
set slot_gap    0.55

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

proc world {x y} {
    return [list $x $y]
}

proc via2 {x y} {
    square m2 $x $y 0.38 0.28
    square m3 $x $y 0.34 0.34
    square via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5 0.5
    square m4 $x $y 0.5 0.5
    square via3 $x $y 0.32 0.32
}

# m2 track at y from x1 to x2
proc track {y x1 x2} {
    set half [expr {$::track_width / 2.0}]
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.16}] [expr {$y + $half}]
}

# Landings on the spines: {net y}. Each becomes a via2 on the net's spine,
# and the spine spans all of its landings.
set landings {}
proc land {net y} {
    lappend ::landings [list $net $y]
    via2 [dict get $::spine_x $net] $y
}

# An m2 lead at y from x to the net's spine or rail, landed there
proc lead {net x y} {
    if {$net in {VDD VSS}} {
        set end [dict get $::rail_track $net]
        track $y $x $end
        via_area via2 [expr {$end - 0.9}] [expr {$y - 0.14}] [expr {$end + 0.9}] [expr {$y + 0.14}]
    } elseif {[dict exists $::spine_x $net]} {
        track $y $x [dict get $::spine_x $net]
        land $net $y
    } else {
        error "no spine or rail for $net"
    }
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Generator cell with its origin at (x, y). The generator's instance lands
# with its corner on the box, so the cell's own outline gives the shift.
proc place {instance generator x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $instance {*}$args
    set definition [instance list celldef $instance]
    load $definition
    select top cell
    lassign [box values] cx1 cy1
    load hoyvec_bias
    select cell $instance
    lassign [box values] px1 py1
    set dx [expr {$x - [magic::i2u [expr {$px1 - $cx1}]]}]
    set dy [expr {$y - [magic::i2u [expr {$py1 - $cy1}]]}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]]}
    select clear
}

# generator cell turned a quarter and centred on (x, y)
proc place_turned {instance generator x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $instance {*}$args
    select cell $instance
    clockwise 90
    select cell $instance
    centre_selection $x $y
}

proc finger_pitch {l} {
    return [expr {$l + 0.29}]
}

proc mos_span {l nf} {
    return [expr {$nf * [finger_pitch $l] + 0.29}]
}

# With the gate contacts at the bottom only, the generator centres its cell
# on the diffusion and contact row together, which puts the diffusion this
# far above the cell's origin.
set diffusion_shift [dict create n 0.155 p 0.18]
set gate_offset     [dict create n 0.275 p 0.32]

# Transistor row. A slot is {instance type w l nf even odd gate}: the even
# stripes, odd stripes and gate nets. Stripes run up in m1 to the net's
# track above the row, and the bottom gate row is tied in m1 and dropped to
# the gate track below. Tracks reach the spines on the left and the rails
# on the right.
proc transistor_row {y x0 slots drains gates} {
    set wmax 0
    foreach slot $slots {
        set wmax [expr {max($wmax, [lindex $slot 2])}]
    }
    set drain_y [dict create]
    foreach net $drains index [lsearch -all $drains *] {
        dict set drain_y $net [expr {$y + $wmax / 2.0 + 0.45 + $index * $::track_pitch}]
    }
    set gate_y [dict create]
    foreach net $gates index [lsearch -all $gates *] {
        dict set gate_y $net [expr {$y - $wmax / 2.0 - 0.85 - $index * $::track_pitch}]
    }

    set reach [dict create]
    set x $x0
    foreach slot $slots {
        lassign $slot instance type w l nf even odd gate
        set span [mos_span $l $nf]
        set xc [expr {$x + $span / 2.0}]
        set x [expr {$x + $span + $::slot_gap}]
        if {$instance eq "tap"} {
            tap [expr {$type eq "n" ? "p" : "n"}] $xc $y $w
            set stripes [list [list $xc $even]]
        } else {
            place $instance sky130_fd_pr__${type}fet_01v8 $xc [expr {$y - [dict get $::diffusion_shift $type]}] \
                w $w l $l nf $nf guard 0 topc 0 botc 1
            set stripes {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend stripes [list [expr {$xc + ($k - $nf / 2.0) * [finger_pitch $l]}] \
                    [expr {$k % 2 ? $odd : $even}]]
            }

            # gate row and its drop
            set ygate [expr {$y - $w / 2.0 - [dict get $::gate_offset $type]}]
            set head [expr {max($l / 2.0 - 0.02, 0.145)}]
            set first [expr {$xc + (0.5 - $nf / 2.0) * [finger_pitch $l]}]
            set last  [expr {$xc + ($nf / 2.0 - 0.5) * [finger_pitch $l]}]
            rect m1 [expr {$first - $head}] [expr {$ygate - 0.115}] [expr {$last + $head}] [expr {$ygate + 0.115}]
            set ytrack [dict get $gate_y $gate]
            rect m1 [expr {$xc - 0.13}] $ytrack [expr {$xc + 0.13}] $ygate
            via1 $xc $ytrack v
            dict lappend reach $gate [list $xc $ytrack]
        }

        foreach stripe $stripes {
            lassign $stripe xs net
            set ytrack [dict get $drain_y $net]
            rect m1 [expr {$xs - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$xs + 0.115}] $ytrack
            via1 $xs $ytrack v
            dict lappend reach $net [list $xs $ytrack]
        }
    }

    # tracks, each from its first to its last landing and on to its spine or rail
    dict for {net points} $reach {
        foreach ytrack [lsort -unique -real [lmap point $points {lindex $point 1}]] {
            set xs [lmap point $points {
                if {[lindex $point 1] != $ytrack} continue
                lindex $point 0
            }]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            track $ytrack $x1 $x2
            if {$net in {VDD VSS} || [dict exists $::spine_x $net]} {
                lead $net $x1 $ytrack
            }
        }
    }

    set top [expr {$y + $wmax / 2.0 + 0.45 + ([llength $drains] - 1) * $::track_pitch + 0.13}]
    set bottom [expr {$y - $wmax / 2.0 - 0.85 - ([llength $gates] - 1) * $::track_pitch - 0.13}]
    return [list $bottom $top $x]
}

# Tap column of height h centred on (x, y), kind p or n, with m1 over it
proc tap {kind x y h} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact   [expr {$kind eq "p" ? "psc" : "nsc"}]
    set half [expr {$h / 2.0}]
    rect $diffusion [expr {$x - 0.25}] [expr {$y - $half}] [expr {$x + 0.25}] [expr {$y + $half}]
    rect li [expr {$x - 0.17}] [expr {$y - $half}] [expr {$x + 0.17}] [expr {$y + $half}]
    rect $contact [expr {$x - 0.085}] [expr {$y - $half + 0.2}] [expr {$x + 0.085}] [expr {$y + $half - 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - $half + 0.2}] [expr {$x + 0.085}] [expr {$y + $half - 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$y - $half + 0.1}] [expr {$x + 0.145}] [expr {$y + $half - 0.1}]
}

# ---------------------------------------------------------------------------
# Decoupling array
# ---------------------------------------------------------------------------

load hoyvec_bias

# Identical devices in rows, gates (VCM_OUT) on m1 bars along both contact
# rows and out to a collector on the left, channels (VSS) strapped in m2
# to the VSS rail. A substrate tap runs up every gap between columns, for
# latch-up, and meets each strap on m1.
set decap_span [mos_span $decap_l $decap_nf]
set gate_bar   [expr {$decap_w / 2.0 + 0.275}]
set collector  1.5
for {set row 0} {$row < $decap_rows} {incr row} {
    set y [expr {$decap_y0 + $row * $decap_pitch}]
    for {set column 0} {$column < $decap_columns} {incr column} {
        set xc [expr {$decap_x0 + $decap_span / 2.0 + $column * ($decap_span + $decap_gap)}]
        place [format xco_%d_%d $row $column] sky130_fd_pr__nfet_01v8 $xc $y \
            w $decap_w l $decap_l nf $decap_nf guard 0
        for {set k 0} {$k <= $decap_nf} {incr k} {
            via1 [expr {$xc + ($k - $decap_nf / 2.0) * [finger_pitch $decap_l]}] $y v
        }
    }
    set x_end [expr {$decap_x0 + $decap_columns * ($decap_span + $decap_gap)}]
    rect m2 [expr {$decap_x0}] [expr {$y - 0.2}] [lindex $vss_rail 1] [expr {$y + 0.2}]
    via_area via2 [expr {[dict get $rail_track VSS] - 0.9}] [expr {$y - 0.14}] [expr {[dict get $rail_track VSS] + 0.9}] [expr {$y + 0.14}]
    foreach side {-1 1} {
        set yg [expr {$y + $side * $gate_bar}]
        rect m1 [expr {$collector - 0.3}] [expr {$yg - 0.115}] [expr {$x_end - $decap_gap - 0.2}] [expr {$yg + 0.115}]
    }
}
set decap_top [expr {$decap_y0 + ($decap_rows - 1) * $decap_pitch + $gate_bar}]
set decap_bottom [expr {$decap_y0 - $gate_bar}]
for {set column 0} {$column < $decap_columns} {incr column} {
    set x [expr {$decap_x0 - $decap_gap / 2.0 + $column * ($decap_span + $decap_gap)}]
    rect psd [expr {$x - 0.25}] $decap_bottom [expr {$x + 0.25}] $decap_top
    rect li  [expr {$x - 0.17}] $decap_bottom [expr {$x + 0.17}] $decap_top
    rect psc [expr {$x - 0.085}] [expr {$decap_bottom + 0.2}] [expr {$x + 0.085}] [expr {$decap_top - 0.2}]
    for {set row 0} {$row < $decap_rows} {incr row} {
        set y [expr {$decap_y0 + $row * $decap_pitch}]
        square mcon $x $y 0.17 0.17
        square m1 $x $y 0.29 0.29
        via1 $x $y v
    }
}
rect m1 [expr {$collector - 0.3}] [expr {$decap_bottom - 0.115}] [expr {$collector + 0.3}] [expr {$decap_top + 0.115}]
via1 $collector $decap_top h
via2 $collector $decap_top
lappend landings [list VCM_OUT $decap_top]

# substrate tap under the VSS rail
set tap_x [dict get $rail_track VSS]
tap p $tap_x [expr {($decap_top + $decap_bottom) / 2.0}] [expr {$decap_top - $decap_bottom}]
for {set row 0} {$row < $decap_rows} {incr row} {
    via1 $tap_x [expr {$decap_y0 + $row * $decap_pitch}] v
}

# ---------------------------------------------------------------------------
# Resistor rows
# ---------------------------------------------------------------------------

# Each resistor lies along x, its left head at x and its heads' leads on
# m2 to a spine or rail. A lead may sit off the row by an offset, so that
# it can pass the body of another resistor in the row.
proc resistor {instance name x y {length ""}} {
    lassign [plain_size $name] w l
    if {$length ne ""} {
        set l $length
    }
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set xc [expr {$x + $l / 2.0 + 2.16}]
    place_turned $instance $generator $xc $y w $w l $l guard 0
    return [list [expr {$xc - $l / 2.0 - 1.08}] [expr {$xc + $l / 2.0 + 1.08}]]
}

proc head_lead {net x y offset} {
    if {$offset != 0} {
        rect m1 [expr {$x - 0.15}] [expr {min($y, $y + $offset)}] [expr {$x + 0.15}] [expr {max($y, $y + $offset)}]
    }
    via1 $x [expr {$y + $offset}] h
    lead $net $x [expr {$y + $offset}]
}

proc head_link {x y1 y2} {
    rect m1 [expr {$x - 0.25}] [expr {min($y1, $y2)}] [expr {$x + 0.25}] [expr {max($y1, $y2)}]
}

set y $resistor_y0
lassign [resistor xrs RS 3.0 $y] left right
head_lead VS $left $y 0
head_lead VSS $right $y 0

set divider_l [lindex [plain_size RO2] 1]
set segment [expr {$divider_l / $divider_segments}]
set segment_y {}
for {set index 0} {$index < $divider_segments} {incr index} {
    set y [expr {$y + $wide_pitch}]
    lappend segment_y $y
    lassign [resistor xro2_$index RO2 3.0 $y $segment] left right
}
lassign $segment_y first second third
head_lead VCM_OUT $left $first 0
head_link $right $first $second
head_link $left $second $third
head_lead VSS $right $third 0

# The reference resistors share the divider rows, right of the segments.
# RB's series pairs take the first two rows, their NS heads on one lead
# between the rows. XRR1 sits on the third row's VSS lead.
set reference_x 72.0
foreach {one other row_y offset} [list RB1 RB2 $first 1.65 RB3 RB4 $second -1.65] {
    lassign [resistor x[string tolower $one] $one $reference_x $row_y] left middle
    set next_x [expr {$middle + 1.08 + $resistor_gap}]
    lassign [resistor x[string tolower $other] $other $next_x $row_y] joined right
    head_lead NS $left $row_y $offset
    rect m1 [expr {$middle - 0.15}] [expr {$row_y - 0.15}] [expr {$joined + 0.15}] [expr {$row_y + 0.15}]
    head_lead VSS $right $row_y 0
}
lassign [resistor xrr1 RR1 $reference_x $third] left right
head_lead NR1 $left $third 1.65
via1 $right $third h

set y [expr {$y + $wide_pitch}]
lassign [resistor xro1 RO1 3.0 $y] left right
head_lead VCM_OUT $left $y 0
head_lead VDD $right $y 0

# XRD1 and XRD2 are a ratio pair, side by side in one orientation with
# their VD heads joined.
set y [expr {$y + ($wide_pitch + $narrow_pitch) / 2.0}]
lassign [resistor xrd2 RD2 3.0 $y] left right
set low $y
head_lead VSS $right $y 0
set y [expr {$y + $narrow_pitch}]
lassign [resistor xrd1 RD1 3.0 $y] left right
head_link $left $low $y
head_lead VD $left $y 0
head_lead VDD $right $y 0

# XRV2 and XRV1 likewise, VCM_VM at their joined left heads
set y [expr {$y + $narrow_pitch}]
lassign [resistor xrv2 RV2 3.0 $y] left right
set low $y
head_lead VX $right $y 0.7
set y [expr {$y + $narrow_pitch}]
lassign [resistor xrv1 RV1 3.0 $y] left right
head_link $left $low $y
head_lead VCM_VM $left $y 0
head_lead VDD $right $y 0
set vdd_rail_bottom [expr {$resistor_y0 + 4 * $wide_pitch - 1.0}]

# ---------------------------------------------------------------------------
# MIMs
# ---------------------------------------------------------------------------

# The MIM cell spans w + 1.86 by l + 0.4 in metal 3 about its centre, with
# the top plate 0.146 um towards -x and the bottom plate's m4 strip on +x.
proc mim {instance x y w l} {
    place $instance sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
}

# XCV1, top plate VCM_VM to its spine on m4, bottom plate to VSS on m2
# under the other MIM
set vcm_cap_x [expr {$content_x + 1.5 + ($vcm_cap_w + 1.86) / 2.0}]
set vcm_cap_y [expr {$mim_y0 + ($vcm_cap_l + 0.4) / 2.0}]
mim xcv1 $vcm_cap_x $vcm_cap_y $vcm_cap_w $vcm_cap_l
set plate_left [expr {$vcm_cap_x - ($vcm_cap_w + 1.86) / 2.0}]
rect m4 [dict get $spine_x VCM_VM] [expr {$vcm_cap_y - 0.5}] [expr {$plate_left + 3.0}] [expr {$vcm_cap_y + 0.5}]
via3 [dict get $spine_x VCM_VM] $vcm_cap_y
lappend landings [list VCM_VM $vcm_cap_y]
set tab_y [expr {$mim_y0 + 1.0}]
rect m3 [expr {$plate_left - 1.6}] [expr {$tab_y - 0.6}] $plate_left [expr {$tab_y + 0.6}]
via_area via2 [expr {$plate_left - 1.4}] [expr {$tab_y - 0.4}] [expr {$plate_left - 0.3}] [expr {$tab_y + 0.4}]
lead VSS [expr {$plate_left - 0.9}] $tab_y

# XCA, four units on one m3 plate (VDD) that runs into the VDD rail. The
# top plates (PO) join up each column and over the top, then to the spine.
set unit_span   [expr {$amp_cap_w + 1.86}]
set unit_height [expr {$amp_cap_l + 0.4}]
set amp_cap_x0  [expr {$vcm_cap_x + ($vcm_cap_w + 1.86) / 2.0 + 1.5}]
set columns [list [expr {$amp_cap_x0 + $unit_span / 2.0}] [expr {$amp_cap_x0 + 1.5 * $unit_span + $mim_gap}]]
set rows    [list [expr {$mim_y0 + $unit_height / 2.0}] [expr {$mim_y0 + 1.5 * $unit_height + $mim_gap}]]
foreach x $columns column {0 1} {
    foreach y $rows row {0 1} {
        mim xca_$column$row $x $y $amp_cap_w $amp_cap_l
    }
}
set amp_cap_top [expr {$mim_y0 + 2 * $unit_height + $mim_gap}]
rect m3 $amp_cap_x0 $mim_y0 [lindex $vdd_rail 0] $amp_cap_top
set bar_y [expr {$amp_cap_top + 1.0}]
foreach x $columns {
    set plate [expr {$x - 0.146}]
    rect m4 [expr {$plate - 2.0}] [expr {[lindex $rows 0] + $amp_cap_l / 2.0 - 1.0}] \
            [expr {$plate + 2.0}] [expr {[lindex $rows 1] - $amp_cap_l / 2.0 + 1.0}]
    rect m4 [expr {$plate - 1.0}] [expr {[lindex $rows 1] + $amp_cap_l / 2.0 - 1.0}] \
            [expr {$plate + 1.0}] [expr {$bar_y + 0.5}]
}
rect m4 [dict get $spine_x PO] [expr {$bar_y - 0.5}] [expr {[lindex $columns 1] + 0.9}] [expr {$bar_y + 0.5}]
via3 [dict get $spine_x PO] $bar_y
lappend landings [list PO $bar_y]
set mim_top [expr {$bar_y + 0.5}]

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------

# XMR1 copies the VM core's input pair and XDV its tail mirror. Those
# devices are in another block, so each replica is drawn at the finger size
# and orientation of the device it copies and sits with the start-up
# devices, beside the mirror arrays that feed it.
lassign [mos_size DV]  dv_w dv_l dv_nf
lassign [mos_size MR1] mr_w mr_l mr_nf
lassign [mos_size MS1] ms1_w ms1_l ms1_nf
lassign [mos_size MS2] ms2_w ms2_l ms2_nf
foreach {name nf} [list MR1 $mr_nf MS1 $ms1_nf MS2 $ms2_nf] {
    if {$nf != 1} {
        error "X$name is drawn as one finger"
    }
}

# units of the arrays, in the long or short size
proc unit {instance type even odd gate {group long}} {
    lassign [dict get $::unit_size $group] w l
    return [list $instance $type $w $l 2 $even $odd $gate]
}
proc single {instance type source drain gate} {
    lassign [dict get $::unit_size short] w l
    return [list $instance $type $w $l 1 $source $drain $gate]
}
proc dummy {instance type {group long}} {
    lassign [dict get $::unit_size $group] w l
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    return [list $instance $type $w $l 2 $rail $rail $rail]
}
proc tap_slot {type {group long}} {
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    return [list tap $type [lindex [dict get $::unit_size $group] 0] 0.21 0 $rail $rail $rail]
}

set row_bottom [expr {$mim_top + 0.8}]
proc next_row {slots drains gates} {
    set wmax 0
    foreach slot $slots {
        set wmax [expr {max($wmax, [lindex $slot 2])}]
    }
    set below [expr {$wmax / 2.0 + 0.85 + ([llength $gates] - 1) * $::track_pitch + 0.13}]
    set y [expr {$::row_bottom + $below}]
    lassign [transistor_row $y $::content_x $slots $drains $gates] bottom top x_end
    set ::row_bottom [expr {$top + $::row_gap}]
    return [list $y $bottom $top $x_end]
}

# start-up and replicas
lassign [next_row [list \
    [list xdv n $dv_w $dv_l $dv_nf VSS IB_VM IB_VM] \
    [list xms1 n $ms1_w $ms1_l 1 VSS PG SU] \
    [list xmr1 n $mr_w $mr_l 1 NR1 VX VX] \
    [list tap n 1.0 0.21 0 VSS VSS VSS]] \
    {VSS IB_VM PG VX NR1} {IB_VM SU VX}] y bottom top

# error amplifier, ABBA pair with its tail and the start-up pull-down
lassign [next_row [list \
    [tap_slot n short] \
    [dummy xdea0 n short] \
    [single xms3 n VSS SU NG] \
    [single xma0 n VSS TA NG] \
    [unit xma1_0 n TA NA VS short] \
    [unit xma2_0 n TA PO VD short] \
    [unit xma2_1 n TA PO VD short] \
    [unit xma1_1 n TA NA VS short] \
    [dummy xdea1 n short] \
    [tap_slot n short]] \
    {VSS SU TA NA PO} {VSS NG VS VD}] y bottom top

# The long rows need taps between their ends and middle, so a tap follows
# the places of a pattern listed with it, which keeps each row symmetric
# and every diffusion within 15 um of a tap.

# beta multiplier's nmos pair, 1:8 in common centroid
set pattern {D 2 2 2 2 1 2 2 2 2 2 2 2 2 1 2 2 2 2 D}
set tap_after {4 9 14}
set slots [list [tap_slot n short]]
set count [dict create 1 0 2 0 D 0]
foreach item $pattern position [lsearch -all $pattern *] {
    set index [dict get $count $item]
    dict incr count $item
    switch $item {
        D {lappend slots [dummy xdn$index n short]}
        1 {lappend slots [unit xm1_$index n VSS NG NG short]}
        2 {lappend slots [unit xm2_$index n NS PG NG short]}
    }
    if {$position in $tap_after} {
        lappend slots [tap_slot n short]
    }
}
lappend slots [tap_slot n short]
if {[dict get $count 1] != $units(M1) || [dict get $count 2] != $units(M2)} {
    error "the nmos row holds [dict get $count 1] and [dict get $count 2] units, the schematic $units(M1) and $units(M2)"
}
lassign [next_row $slots {VSS NS NG PG} {VSS NG}] y bottom top

# error amplifier load and start-up pull-up, in the pmos well
set row_bottom [expr {$row_bottom + 1.0}]
set pmos_bottom $row_bottom
lassign [next_row [list \
    [tap_slot p short] \
    [dummy xdpa0 p short] \
    [single xma3 p VDD NA NA] \
    [single xma4 p VDD PO NA] \
    [dummy xdpa1 p short] \
    [list xms2 p $ms2_w $ms2_l 1 VDD SU VSS] \
    [tap_slot p short]] \
    {VDD NA PO SU} {VDD NA VSS}] y bottom top

# PMOS mirror and its outputs in one array. Rows 0 and 3 hold the mirror
# and the LNA and VM outputs, rows 1 and 2 the VCM replica feed and the
# output-stage loop, whose units (7 and S) have the short finger.
# Each row reads the same both ways and row 3 repeats row 0, so every
# device's centroid is the array's centre.
set outer {6 5 6 4 3 6 6 3 4 6 5 6}
set inner {6 7 6 8 S 6 6 S 8 6 7 6}
set tap_after {2 5 8}
set drain_of [dict create 3 PG 4 NG 5 IB_LNA 6 IB_VM 7 IB_OUT 8 VX S VS]
set gate_of  [dict create 3 PG 4 PG 5 PG 6 PG 7 PO 8 PG S PO]
set count [dict create]
foreach row {0 1 2 3} pattern [list $outer $inner $inner $outer] {
    set slots [list [tap_slot p] [dummy xdp${row}_0 p]]
    foreach item $pattern index [lsearch -all $pattern *] {
        set name [expr {$item eq "S" ? "ms" : "m$item"}]
        set group [expr {$item in {7 S} ? "short" : "long"}]
        dict incr count $name
        lappend slots [unit x${name}_[dict get $count $name] p VDD [dict get $drain_of $item] [dict get $gate_of $item] $group]
        if {$index in $tap_after} {
            lappend slots [tap_slot p]
        }
    }
    lappend slots [dummy xdp${row}_1 p] [tap_slot p]
    if {$pattern eq $outer} {
        set drains {VDD PG NG IB_LNA IB_VM}
        set gates  {VDD PG}
    } else {
        set drains {VDD VX IB_OUT VS IB_VM}
        set gates  {VDD PG PO}
    }
    lassign [next_row $slots $drains $gates] y bottom top x_end
}
set pmos_top $top
foreach {name expected} [list m3 $units(M3) m4 $units(M4) m5 $units(M5) m6 $units(M6) m7 $units(M7) m8 $units(M8) ms $units(MS)] {
    if {[dict get $count $name] != $expected} {
        error "the pmos array holds [dict get $count $name] units of X[string toupper $name], the schematic $expected"
    }
}

# one n-well over the pmos rows
rect nwell [expr {$content_x - 0.5}] [expr {$pmos_bottom - 0.2}] [expr {$x_end + 0.3}] [expr {$pmos_top + 0.3}]

# ---------------------------------------------------------------------------
# Rails and spines
# ---------------------------------------------------------------------------

set height [expr {$pmos_top + 1.0 + 3.0}]
rect m3 [lindex $vss_rail 0] 0 [lindex $vss_rail 1] [expr {$height - 3.5}]
rect m3 [lindex $vdd_rail 0] $vdd_rail_bottom [lindex $vdd_rail 1] $height
rect m3 $content_x [expr {$height - 3.0}] $width $height

# ports leave on the left edge, in the channel beside the MIMs
set port_y [dict create IB_LNA 150.0 IB_VM 154.0 IB_OUT 158.0 VCM_VM 162.0]
dict for {net y} $port_y {
    track $y 0.45 [dict get $spine_x $net]
    land $net $y
    rect m3 0 [expr {$y - 0.3}] 0.9 [expr {$y + 0.3}]
    via2 0.45 $y
    port_label $net metal3 0.3 $y
}
set vcm_out_y 60.0
lappend landings [list VCM_OUT $vcm_out_y]
rect m3 0 [expr {$vcm_out_y - 0.3}] [dict get $spine_x VCM_OUT] [expr {$vcm_out_y + 0.3}]
port_label VCM_OUT metal3 0.3 $vcm_out_y

foreach net $spine_nets {
    set ys [lmap landing $landings {
        if {[lindex $landing 0] ne $net} continue
        lindex $landing 1
    }]
    if {[llength $ys] < 2} {
        error "$net lands on its spine [llength $ys] times"
    }
    set x [dict get $spine_x $net]
    set half [expr {$spine_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net ni [dict keys $port_y] && $net ne "VCM_OUT"} {
        port_label $net metal3 $x [tcl::mathfunc::min {*}$ys]
    }
}

port_label VDD metal3 [expr {($content_x + $width) / 2.0}] [expr {$height - 1.5}]
port_label VSS metal3 [expr {$width - 1.5}] 2.0

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

close_block hoyvec_bias
