# ---------------------------------------------------------------------------
# hoyvec_lna.tcl    LNA drawn on the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
open_block hoyvec_lna

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------

set devices [read_devices [file join $root circuits hoyvec_lna.spice]]

same_sizes {MNP MNN MPP MPN RFP RFN CIP CIN CHP CHN RHP RHN}

lassign [mos_size MNP] nmos_w nmos_l amp_nf
lassign [mos_size MPP] pmos_w pmos_l pmos_nf
lassign [mos_size MB0] ref_w ref_l ref_nf
lassign [mos_size MB1] mirror_w mirror_l mirror_nf
lassign [mos_size MB2] diode_w diode_l diode_nf
lassign [plain_size RFP] feedback_w feedback_l
lassign [plain_size RHP] gate_bias_w gate_bias_l
lassign [plain_size RPG] filter_w filter_l
lassign [plain_size CIP] input_cap_w input_cap_l
lassign [plain_size CHP] shift_cap_w shift_cap_l
lassign [plain_size CPG] filter_cap_w filter_cap_l

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# The halves share no tail, so each is drawn as one inverter strip, the
# N half the mirror image of the P half about the axis. The nmos sits
# below its pmos with the drains facing, and every drain stripe runs
# straight up in m1 into the pmos drain stripe above it. One m1 bar
# between the rows (the comb) joins the stripes, and the source plates
# lie on the far side of each row, away from the output.
if {$pmos_nf != $amp_nf || $pmos_l != $nmos_l} {
    error "the drain stripes run straight from nmos to pmos, which needs one finger count and length, not $amp_nf and $pmos_nf fingers"
}

# finger pitch of the generators, which short gates widen for their contacts
proc finger_pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

set pitch       [finger_pitch $nmos_l]
set device_span [expr {$amp_nf * $pitch + 0.29}]

# gate contact rows, measured from the device centre
set gate_nmos [expr {$nmos_w / 2.0 + 0.275}]
set gate_pmos [expr {$pmos_w / 2.0 + 0.32}]

# Percent of each contact column that reaches m1, anchored at the drain end
# for the drains and at the far end for the sources, so that drain m1 never
# runs beside source m1. Three contacts remain on each drain stripe. The
# quarter of each source stripe left in li adds roughly 0.1 ohm of source
# resistance to each device (li sheet estimate), which a capacitance-only
# extraction does not show.
set drain_cover  20
set source_cover 75

# heights and insets across a row, towards the drains
set comb_width   0.55
set comb_gap     0.19
set pad_half     0.085
set drain_root   0.6
set plate_edge   0.1
set plate_top    -0.3
set via_inset    0.1
set track_gap    0.8
set track_width  0.6
set tap_gap      1.75
set rail_half    0.4

# columns of the P half, outwards from the axis (x = -u)
set axis_gap      2.5
set device_u      [expr {$axis_gap + $device_span / 2.0}]
set outer_u       [expr {$axis_gap + $device_span}]
set bridge_gap    0.5
set bridge_width  0.8
set rail_u        [expr {$outer_u + $bridge_gap + $bridge_width}]
set feedback_u    25.5
set gate_bias_u   29.1
set landing_u     30.5
set shift_cap_u   49.8
set input_cap_u   43.4
set input_cap_top -7.0

# The level-shift MIM sits 3 um above the input MIM, and the strips are
# centred on it.
set shift_cap_y [expr {$input_cap_top + $shift_cap_l / 2.0 + 3.0}]
set comb_y      $shift_cap_y
set nmos_y      [expr {$comb_y - ($comb_width / 2.0 + $comb_gap + $pad_half + $gate_nmos)}]
set pmos_y      [expr {$comb_y + ($comb_width / 2.0 + $comb_gap + $pad_half + $gate_pmos)}]
set gp_y        [expr {$nmos_y - $gate_nmos - $track_gap}]
set hp_y        [expr {$pmos_y + $gate_pmos + $track_gap}]
set vss_rail_y  [expr {$nmos_y - $gate_nmos - $tap_gap}]
set vdd_rail_y  [expr {$pmos_y + $gate_pmos + $tap_gap}]

# bias heights below the array
set pg_bus       -5.8
set bias_row     -9.0
set filter_y     -13.6
set filter_cap_y -30.5

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

# Every shape is drawn in a frame {x0 y0 sx sy}: x maps to x0 + sx x and
# y to y0 + sy y. The N half is the P half drawn with sx = -1.
set frame {0 0 1 1}

proc world {x y} {
    lassign $::frame x0 y0 sx sy
    return [list [expr {$x0 + $sx * $x}] [expr {$y0 + $sy * $y}]]
}

# stack from m1 (or li, with mcon) up to a metal, on a square of a side
proc stack {x y side top} {
    set half [expr {$side / 2.0}]
    set x1 [expr {$x - $half}]
    set y1 [expr {$y - $half}]
    set x2 [expr {$x + $half}]
    set y2 [expr {$y + $half}]
    via_area via1 $x1 $y1 $x2 $y2 0.03 0.03
    if {$top >= 3} {
        via_area via2 $x1 $y1 $x2 $y2
    }
    if {$top >= 4} {
        via_area via3 $x1 $y1 $x2 $y2
    }
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Generator cell centred at (x, y), turned a quarter if asked and flipped
# if asked; a mirrored frame flips it once more, so that the N half holds
# the P half's mirror image.
proc place {instance generator x y turn flip args} {
    lassign [world $x $y] ax ay
    box values [um $ax] [um $ay] [um $ax] [um $ay]
    magic::gencell sky130::$generator $instance {*}$args
    select cell $instance
    if {$turn} {
        clockwise 90
        select cell $instance
    }
    if {$flip != ([lindex $::frame 2] < 0)} {
        sideways
        select cell $instance
    }
    centre_selection $ax $ay
}

# One amplifier device centred at (x, y) with its drains towards side
# (1 up, -1 down). The sources land on the plate through via columns, and
# the drain stripes run on to the comb at height reach. The far gate row
# is tied in poly, li and m1 and fed to the gate track at every fourth
# finger.
proc amplifier {instance type x y side track reach} {
    set w    [expr {$type eq "n" ? $::nmos_w : $::pmos_w}]
    set l    [expr {$type eq "n" ? $::nmos_l : $::pmos_l}]
    set gate [expr {$type eq "n" ? $::gate_nmos : $::gate_pmos}]
    set nf   $::amp_nf
    set pitch [finger_pitch $l]
    set near [expr {$side > 0 ? "-" : "+"}]
    set far  [expr {$side > 0 ? "+" : "-"}]

    # The generator's source stripes are the odd ones here, the drains.
    # Its gate contacts alternate between the two ends at this length, and
    # they get no m1 from it, so that the drain stripes can leave the row
    # between the contacts of the near end.
    place $instance sky130_fd_pr__${type}fet_01v8 $x $y 0 0 w $w l $l nf $nf guard 0 \
        viagate 0 viasrc $near$::drain_cover viadrn $far$::source_cover

    # source vias
    set t1 [expr {-$w / 2.0 + $::plate_edge + $::via_inset}]
    set t2 [expr {$::plate_top - $::via_inset}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        rect m1   [expr {$xs - 0.13}] [expr {$y + $side * ($t1 - 0.03)}] \
                  [expr {$xs + 0.13}] [expr {$y + $side * ($t2 + 0.03)}]
        rect via1 [expr {$xs - 0.13}] [expr {$y + $side * $t1}] [expr {$xs + 0.13}] [expr {$y + $side * $t2}]
    }

    # drain stripes
    for {set k 1} {$k < $nf} {incr k 2} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        rect m1 [expr {$xs - 0.115}] [expr {$y + $side * ($w / 2.0 - $::drain_root)}] [expr {$xs + 0.115}] $reach
    }

    # far gate row
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last  [expr {$x + ($nf / 2.0 - 0.5) * $pitch}]
    set head  [expr {max($l, 0.33) / 2.0}]
    set ygate [expr {$y - $side * $gate}]
    # The bar reaches back to the diffusion, because the pmos generator
    # leaves a sliver between its end caps and its contact row.
    rect poly [expr {$first - $head}] [expr {$y - $side * ($w / 2.0 + 0.1)}] \
              [expr {$last + $head}] [expr {$ygate - $side * 0.165}]
    rect li   [expr {$first - $head}] [expr {$ygate - 0.085}] [expr {$last + $head}] [expr {$ygate + 0.085}]
    rect mcon [expr {$first - 0.085}] [expr {$ygate - 0.085}] [expr {$last + 0.085}] [expr {$ygate + 0.085}]
    rect m1   [expr {$first - 0.145}] [expr {$ygate - 0.115}] [expr {$last + 0.145}] [expr {$ygate + 0.115}]

    # gate feeds
    for {set k 2} {$k < $nf} {incr k 4} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        via1 $xs $ygate h
        rect m2 [expr {$xs - 0.2}] [expr {min($ygate, $track) - 0.2}] [expr {$xs + 0.2}] [expr {max($ygate, $track) + 0.2}]
        via_area via2 [expr {$xs - 0.14}] [expr {$track - 0.14}] [expr {$xs + 0.14}] [expr {$track + 0.14}]
    }
}

# tap strip along x with its contacts up to m1; kind p or n
proc tap {kind y x1 x2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact   [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li  $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

load hoyvec_lna

# VSS below the nmos and VDD above the pmos, each across both halves
foreach {kind y} [list p $vss_rail_y n $vdd_rail_y] {
    rect m1 -$rail_u [expr {$y - $rail_half}] $rail_u [expr {$y + $rail_half}]
    rect m2 -$rail_u [expr {$y - $rail_half}] $rail_u [expr {$y + $rail_half}]
    rect via1 [expr {-$rail_u + 0.1}] [expr {$y - $rail_half + 0.1}] [expr {$rail_u - 0.1}] [expr {$y + $rail_half - 0.1}]
    tap $kind $y [expr {-$rail_u + 0.4}] [expr {$rail_u - 0.4}]
}

# one n-well over both pmos and their tap
set well_u [expr {$rail_u + 0.13}]
rect nwell -$well_u [expr {$pmos_y - $pmos_w / 2.0 - 0.5}] $well_u [expr {$vdd_rail_y + $rail_half + 0.13}]

# ---------------------------------------------------------------------------
# Halves
# ---------------------------------------------------------------------------

# Everything below is drawn once in the P half's coordinates (x < 0) and
# once more mirrored, with the nets renamed.
set halves {
    1  {G GP H HP MN mnp MP mpp RF rfp RH rhp CI cip CH chp}
    -1 {G GN H HN MN mnn MP mpn RF rfn RH rhn CI cin CH chn}
}

# The MIM generator puts the bottom plate's m4 contact strip on the cell's
# +x side, between these offsets from its centre. The m3 bottom plate
# reaches 0.2 um past the MIM along y, and the m4 top plate stops 0.2 um
# short of it.
proc mim_strip {w} {
    return [list [expr {$w / 2.0 + 0.43}] [expr {$w / 2.0 + 0.91}]]
}

set input_cap_y [expr {$input_cap_top - $input_cap_l / 2.0 - 0.2}]
# plate-to-rail bridges, inner and outer spans
set bridges [list [expr {$axis_gap - $bridge_gap - $bridge_width}] [expr {$axis_gap - $bridge_gap}] \
                  [expr {$outer_u + $bridge_gap}] $rail_u]

foreach {sx names} $halves {
    set frame [list 0 0 $sx 1]
    dict with names {}

    # amplifier devices
    set comb_low  [expr {$comb_y - $comb_width / 2.0}]
    set comb_high [expr {$comb_y + $comb_width / 2.0}]
    amplifier x$MN n -$device_u $nmos_y  1 $gp_y $comb_high
    amplifier x$MP p -$device_u $pmos_y -1 $hp_y $comb_low

    # output comb, from the innermost drain stripe to the feedback resistor
    set inner [expr {-$device_u + ($amp_nf / 2.0 - 1) * $pitch + 0.115}]
    rect m1 $inner $comb_low -$feedback_u $comb_high

    # source plates, each joined to its rail past both ends of the row
    foreach y [list $nmos_y $pmos_y] side {1 -1} w [list $nmos_w $pmos_w] rail [list $vss_rail_y $vdd_rail_y] {
        set plate_low  [expr {$y + $side * (-$w / 2.0 + $plate_edge)}]
        set plate_high [expr {$y + $side * $plate_top}]
        rect m2 -[lindex $bridges 0] $plate_low -$rail_u $plate_high
        foreach {x1 x2} $bridges {
            rect m2 -$x1 $plate_high -$x2 $rail
        }
    }

    # gate tracks, from the innermost feed out to the landing column
    set reach [expr {-$device_u + ($amp_nf / 2.0 - 2) * $pitch + 0.3}]
    foreach y [list $gp_y $hp_y] {
        rect m3 -$landing_u [expr {$y - $track_width / 2.0}] $reach [expr {$y + $track_width / 2.0}]
    }

    # Feedback resistor beside the strip, its upper head on the comb and
    # its lower head down to the gate track. The output lands on m3 at the
    # upper head.
    set feedback_y [expr {$comb_y - $feedback_l / 2.0 - 1.0}]
    set feedback_bottom [expr {$comb_y - $feedback_l - 2.0}]
    place x$RF sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $feedback_w]] \
        -$feedback_u $feedback_y 0 0 w $feedback_w l $feedback_l guard 0
    stack -$feedback_u $comb_y 1.0 3
    stack -$feedback_u $feedback_bottom 1.0 3
    rect m3 [expr {-$feedback_u - 0.3}] $gp_y [expr {-$feedback_u + 0.3}] $feedback_bottom

    # pmos gate bias resistor, from the pmos gate track down to the PG bus
    set gate_bias_y      [expr {$hp_y - $gate_bias_l / 2.0 - 1.0}]
    set gate_bias_bottom [expr {$hp_y - $gate_bias_l - 2.0}]
    place x$RH sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $gate_bias_w]] \
        -$gate_bias_u $gate_bias_y 0 0 w $gate_bias_w l $gate_bias_l guard 0
    stack -$gate_bias_u $hp_y 0.6 3
    stack -$gate_bias_u $gate_bias_bottom 0.6 2
    rect m2 [expr {-$gate_bias_u - 0.3}] [expr {$pg_bus - 0.2}] [expr {-$gate_bias_u + 0.3}] $gate_bias_bottom

    # gate and pmos gate tracks up to m4 at the landing column
    foreach y [list $gp_y $hp_y] {
        via_area via3 [expr {-$landing_u - 0.3}] [expr {$y - 0.25}] [expr {-$landing_u + 0.3}] [expr {$y + 0.25}]
    }

    # Level-shift MIM, top plate HP, bottom plate GP through its strip on
    # the array side. The gate track reaches the strip on m4, and HP comes
    # over the top onto the top plate.
    place x$CH sky130_fd_pr__cap_mim_m3_1 -$shift_cap_u $shift_cap_y 0 0 \
        w $shift_cap_w l $shift_cap_l wmax 0 lmax 0
    lassign [mim_strip $shift_cap_w] strip_in strip_out
    set plate_y [expr {$shift_cap_l / 2.0 + 0.2}]
    set top_y   [expr {$shift_cap_l / 2.0 - 0.2}]
    set strip_x1 [expr {-$shift_cap_u + $strip_in}]
    set strip_x2 [expr {-$shift_cap_u + $strip_out}]
    rect m4 [expr {-$landing_u - 0.35}] [expr {$gp_y - 0.4}] $strip_x1 [expr {$gp_y + 0.4}]
    set hp_top [expr {$shift_cap_y + $plate_y + 0.6}]
    rect m4 [expr {-$landing_u - 0.3}] [expr {$hp_y - 0.3}] [expr {-$landing_u + 0.3}] [expr {$hp_top + 0.6}]
    rect m4 [expr {-$shift_cap_u - 5.0}] $hp_top [expr {-$landing_u + 0.3}] [expr {$hp_top + 0.6}]
    rect m4 [expr {-$shift_cap_u - 5.0}] [expr {$shift_cap_y + $top_y - 1.0}] \
            [expr {-$shift_cap_u + 5.0}] [expr {$hp_top + 0.6}]

    # Input MIM below, top plate GP, bottom plate on the input through its
    # strip on the outer edge. Its top plate meets the level-shift MIM's
    # strip through a wide m4 spine.
    place x$CI sky130_fd_pr__cap_mim_m3_1 -$input_cap_u $input_cap_y 0 1 \
        w $input_cap_w l $input_cap_l wmax 0 lmax 0
    set spine_top [expr {$shift_cap_y - $plate_y + 0.6}]
    set bottom_of_top [expr {$shift_cap_y - $top_y}]
    rect m4 [expr {$strip_x1}] [expr {$bottom_of_top - 0.9}] $strip_x2 $spine_top
    set input_top [expr {$input_cap_y + $input_cap_l / 2.0 - 0.2}]
    rect m4 [expr {-$input_cap_u - 12.0}] [expr {$input_top - 1.0}] \
            $strip_x2 [expr {$bottom_of_top - 0.9}]
}
set frame {0 0 1 1}

# ---------------------------------------------------------------------------
# Bias mirror and filter
# ---------------------------------------------------------------------------

# One bias MOS at (x, y) with its source stripes on an m2 strap at
# y - strap and its drain stripes on one at y + strap, each strap running
# over its span {x1 x2}, or left out where the span is empty. The upper
# gate row is tied in poly and m1 from g1 to g2. Short gates get an m1 bar
# on the lower row too, which would otherwise leave contact islands.
set strap 0.6
proc bias_mos {instance type x y w l nf source drain g1 g2} {
    place $instance sky130_fd_pr__${type}fet_01v8 $x $y 0 0 w $w l $l nf $nf guard 0
    set pitch [finger_pitch $l]
    foreach parity {0 1} ys [list [expr {$y - $::strap}] [expr {$y + $::strap}]] span [list $source $drain] {
        if {$span eq ""} continue
        for {set k $parity} {$k <= $nf} {incr k 2} {
            via1 [expr {$x + ($k - $nf / 2.0) * $pitch}] $ys v
        }
        lassign $span x1 x2
        rect m2 $x1 [expr {$ys - 0.16}] $x2 [expr {$ys + 0.16}]
    }
    set gate [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set head [expr {max($l, 0.33) / 2.0}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last  [expr {$x + ($nf / 2.0 - 0.5) * $pitch}]
    rect poly [expr {min($g1, $first - $head)}] [expr {$y + $w / 2.0 + 0.1}] \
              [expr {max($g2, $last + $head)}] [expr {$y + $gate + 0.165}]
    rect m1 [expr {min($g1, $first - 0.145)}] [expr {$y + $gate - 0.115}] \
            [expr {max($g2, $last + 0.145)}] [expr {$y + $gate + 0.115}]
    if {$l < 0.5} {
        rect m1 [expr {$first - 0.145}] [expr {$y - $gate - 0.115}] [expr {$last + 0.145}] [expr {$y - $gate + 0.115}]
    }
    return [expr {$y + $gate}]
}

# drain stripe of a diode tied up to its own gate row in m1
proc diode_tie {x y w ygate} {
    rect m1 [expr {$x - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x + 0.115}] $ygate
}

# PG bus between the two gate bias resistors
rect m2 [expr {-$gate_bias_u - 0.3}] [expr {$pg_bus - 0.2}] [expr {$gate_bias_u + 0.3}] [expr {$pg_bus + 0.2}]

# reference diode and mirror, sharing one gate row
set ref_x       -14.6
set mirror_x    -7.0
set diode_x     5.0
set vss_riser   -16.9
set pd_drop     -11.5
set vdd_landing 0.0
set tap_riser   [expr {$diode_x + 1.4}]
set ref_first   [expr {$ref_x + (0.5 - $ref_nf / 2.0) * [finger_pitch $ref_l]}]
set mirror_last [expr {$mirror_x + ($mirror_nf / 2.0 - 0.5) * [finger_pitch $mirror_l]}]
set gate_row [bias_mos xmb0 n $ref_x $bias_row $ref_w $ref_l $ref_nf \
    [list [expr {$vss_riser - 0.3}] [expr {$ref_x + 1.5}]] {} $ref_first $mirror_last]
diode_tie $ref_x $bias_row $ref_w $gate_row
bias_mos xmb1 n $mirror_x $bias_row $mirror_w $mirror_l $mirror_nf \
    [list [expr {$ref_x + 1.0}] [expr {$mirror_last + 0.8}]] \
    [list [expr {$pd_drop - 0.2}] [expr {$diode_x + 0.16}]] $ref_first $mirror_last

# pmos diode in its own well, with the well tap below it
set diode_gate [bias_mos xmb2 p $diode_x $bias_row $diode_w $diode_l $diode_nf \
    [list [expr {$vdd_landing - 0.45}] [expr {$tap_riser + 0.2}]] \
    [list [expr {$diode_x - 0.16}] [expr {$diode_x + 0.16}]] $diode_x $diode_x]
diode_tie $diode_x $bias_row $diode_w $diode_gate
set well_tap [expr {$bias_row - $diode_w / 2.0 - 1.1}]
tap n $well_tap [expr {$diode_x - 1.0}] [expr {$diode_x + 1.8}]
rect m1 [expr {$diode_x - 1.0}] [expr {$well_tap - 0.2}] [expr {$diode_x + 1.8}] [expr {$well_tap + 0.2}]
via1 $tap_riser $well_tap h
rect m2 [expr {$tap_riser - 0.2}] [expr {$well_tap - 0.13}] [expr {$tap_riser + 0.2}] [expr {$bias_row - $strap + 0.16}]
rect nwell [expr {$diode_x - 1.6}] [expr {$well_tap - 0.5}] [expr {$diode_x + 2.4}] [expr {$diode_gate + 0.5}]

# mirror sources up to the VSS rail in m1
set mirror_tap [expr {$bias_row - $mirror_w / 2.0 - 1.3}]
rect m1 [expr {$vss_riser - 0.4}] [expr {$mirror_tap - 0.2}] [expr {$vss_riser + 0.4}] $vss_rail_y
via_area via1 [expr {$vss_riser - 0.3}] [expr {$bias_row - $strap - 0.13}] [expr {$vss_riser + 0.3}] [expr {$bias_row - $strap + 0.13}] 0.03 0.03

# The strips' tap is over 15 um away, so the mirror gets its own, for
# latch-up.
tap p $mirror_tap [expr {$vss_riser - 0.4}] [expr {$mirror_last + 0.8}]
rect m1 [expr {$vss_riser - 0.4}] [expr {$mirror_tap - 0.2}] [expr {$mirror_last + 0.8}] [expr {$mirror_tap + 0.2}]

# Filter resistor turned along x, PD at its left head and PG at its right
set filter_head [expr {$filter_l / 2.0 + 1.0}]
place xrpg sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $filter_w]] 0 $filter_y 1 0 \
    w $filter_w l $filter_l guard 0
stack $pd_drop $filter_y 0.6 3
via_area via2 [expr {$pd_drop - 0.14}] [expr {$bias_row + $strap - 0.14}] [expr {$pd_drop + 0.14}] [expr {$bias_row + $strap + 0.14}]
rect m3 [expr {$pd_drop - 0.3}] $filter_y [expr {$pd_drop + 0.3}] [expr {$bias_row + $strap}]
stack $filter_head $filter_y 0.6 4
via_area via2 [expr {$filter_head - 0.14}] [expr {$pg_bus - 0.14}] [expr {$filter_head + 0.14}] [expr {$pg_bus + 0.14}]
rect m3 [expr {$filter_head - 0.3}] $filter_y [expr {$filter_head + 0.3}] $pg_bus

# Filter MIM, top plate PG and bottom plate VDD through its strip, turned
# to the left so that the VDD strap and the PG riser do not cross.
place xcpg sky130_fd_pr__cap_mim_m3_1 0 $filter_cap_y 0 1 w $filter_cap_w l $filter_cap_l
lassign [mim_strip $filter_cap_w] strip_in strip_out
set filter_top [expr {$filter_cap_y + $filter_cap_l / 2.0 - 0.2}]
rect m4 [expr {$filter_head - 0.4}] [expr {$filter_top - 1.0}] [expr {$filter_head + 0.4}] $filter_y
set jog [expr {$filter_top + 1.2}]
rect m4 -$strip_out [expr {$filter_cap_y + $filter_cap_l / 2.0 - 1.0}] -$strip_in [expr {$jog + 0.5}]
rect m4 -$strip_out [expr {$jog - 0.5}] 1.0 [expr {$jog + 0.5}]

# VDD strap down the axis, from the top rail past the strips to the bias
rect m4 -1.0 [expr {$jog - 0.5}] 1.0 [expr {$vdd_rail_y + $rail_half}]
set y [expr {$bias_row - $strap}]
via_area via2 [expr {$vdd_landing - 0.3}] [expr {$y - 0.3}] [expr {$vdd_landing + 0.3}] [expr {$y + 0.3}]
via_area via3 [expr {$vdd_landing - 0.3}] [expr {$y - 0.3}] [expr {$vdd_landing + 0.3}] [expr {$y + 0.3}]
set y $vdd_rail_y
via_area via2 -0.8 [expr {$y - 0.3}] 0.8 [expr {$y + 0.3}]
via_area via3 -0.8 [expr {$y - 0.3}] 0.8 [expr {$y + 0.3}]

# ---------------------------------------------------------------------------
# Ports and probed nets
# ---------------------------------------------------------------------------

port_label VDD metal2 0 $vdd_rail_y
port_label VSS metal2 0 $vss_rail_y
port_label IB_LNA metal1 $mirror_x $gate_row
port_label PD metal2 $diode_x [expr {$bias_row + $strap}]
port_label PG metal2 0 $pg_bus
set strip_x [expr {$input_cap_u + ([lindex [mim_strip $input_cap_w] 0] + [lindex [mim_strip $input_cap_w] 1]) / 2.0}]
foreach {net sx} {OUTP -1 OUTN 1} {
    port_label $net metal3 [expr {$sx * $feedback_u}] $comb_y
}
foreach {net sx} {INP -1 INN 1} {
    rect m4 [expr {$sx * $strip_x - 0.2}] [expr {$input_cap_y - 1.0}] [expr {$sx * $strip_x + 0.2}] [expr {$input_cap_y + 1.0}]
    port_label $net metal4 [expr {$sx * $strip_x}] $input_cap_y
}
foreach {net sx y} [list GP -1 $gp_y HP -1 $hp_y GN 1 $gp_y HN 1 $hp_y] {
    port_label $net metal3 [expr {$sx * ($outer_u + $bridge_gap + $bridge_width / 2.0)}] $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

close_block hoyvec_lna
