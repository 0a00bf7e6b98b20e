# ---------------------------------------------------------------------------
# hoyvec_out.tcl    output stage drawn on the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
open_block hoyvec_out

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------

set devices [read_devices [file join $root circuits hoyvec_out.spice]]

same_sizes {INP INN CASP CASN CCP CCN RBP RBN RLP1 RLP2 RLP1 RLN1 RLN1 RLN2}

lassign [mos_size INP]    pair_w pair_l pair_nf
lassign [mos_size CASP]   cascode_w cascode_l cascode_nf
lassign [mos_size TAIL]   tail_w tail_l tail_nf
lassign [mos_size DIODE]  diode_w diode_l diode_nf
lassign [plain_size RLP1] load_w load_l
lassign [plain_size RBP]  bias_w bias_l
lassign [plain_size CCP]  coupling_w coupling_l

# Each pair device is split into two-finger units with the drain in the
# middle, so that the units interleave in the order A B B A.
set unit_nf 2
set unit_order {D A B B A A B B A A B B A D}
if {$pair_nf != $unit_nf * [llength [lsearch -all $unit_order A]]} {
    error "XINP has $pair_nf fingers, and the pair row holds [llength [lsearch -all $unit_order A]] units of $unit_nf"
}

# The cascode's source drops and drain lines are placed between the pair's
# drain lines and the inner load legs for 16 fingers.
if {$cascode_nf != 16 || $diode_nf != 1} {
    error "the drawing holds 16-finger cascodes and a one-finger diode"
}
set tail_rows 3
set tail_row_nf [expr {$tail_nf / $tail_rows}]
if {$tail_nf % $tail_rows || $tail_row_nf % 8} {
    error "$tail_nf tail fingers do not split into $tail_rows rows with a ground riser every 8 stripes"
}
if {$coupling_w > 30.0 || $coupling_l > 30.0} {
    error "coupling MIM of $coupling_w um exceeds the generator's 30 um"
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# The transistors and loads form a column on the axis, stacked in the order
# of the current: loads at the top, cascodes, pair, tail. The coupling MIMs
# fill the lower corners and the bias resistors stand between them and the
# column. The P side is on the left.

# finger pitch of the generators, which short gates widen for their contacts
proc finger_pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# columns from the axis
set unit_pitch    2.0
set cascode_x     5.0
set cascode_riser 10.5
set out_riser     11.5
set join_x        12.5
set diode_x       13.6
set tap_x         15.0
set bias_x        16.95
set vcm_lane      18.2
set ib_lane       19.2
set plate_inner   20.0

# heights from the bottom edge, each row from the one below it
set vss_top      3.0
set tap_y        1.5
set tail_y       {}
for {set row 0} {$row < $tail_rows} {incr row} {
    lappend tail_y [expr {5.5 + $row * ($tail_w + 1.4)}]
}
set gatep_y      [expr {[lindex $tail_y end] + $tail_w / 2.0 + 1.6}]
set gate_bus     [dict create GATEP $gatep_y GATEN [expr {$gatep_y + 0.9}]]
set pair_gate    [expr {$gatep_y + 2.1}]
set pair_y       [expr {$pair_gate + $pair_w / 2.0 + 0.275}]
set casn_y       [expr {$pair_y + $pair_w / 2.0 + 1.625}]
set cas_bus      [dict create CASN $casn_y CASP [expr {$casn_y + 0.9}]]
set cascode_gate [expr {$casn_y + 2.2}]
set cascode_y    [expr {$cascode_gate + $cascode_w / 2.0 + 0.275}]
set outn_y       [expr {$cascode_y + $cascode_w / 2.0 + 1.525}]
set out_bus      [dict create OUTN $outn_y OUTP [expr {$outn_y + 0.9}]]
set load_y       [expr {$outn_y + 0.9 + 0.72 + $load_l / 2.0 + 2.08}]
set vdd_low      [expr {$load_y + 0.7}]
set top          [expr {$vdd_low + 3.0}]

# The bias resistors' upper heads span both gate buses, and the lower heads
# set the common-mode feed.
set bias_top     [expr {$gatep_y + 0.45}]
set bias_y       [expr {$bias_top - $bias_l / 2.0 - 1.0}]
set vcm_y        [expr {$bias_y - $bias_l / 2.0 - 1.0}]
set ib_y         [expr {[lindex $tail_y 0] + $tail_w / 2.0 + 0.275}]
set mim_top      [expr {$coupling_l + 0.4}]
set ib_port      [expr {$mim_top + 2.2}]
set vcm_port     [expr {$mim_top + 4.2}]

set mim_x      [expr {$plate_inner + $coupling_w / 2.0 + 0.93}]
set edge       [expr {$plate_inner + $coupling_w + 1.86}]
set mim_y      [expr {$mim_top / 2.0}]

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

# Shapes are drawn in a frame of sign sx, which maps x to sx x, so the N
# side is the P side drawn with sx = -1.
set frame 1

proc world {x y} {
    return [list [expr {$::frame * $x}] $y]
}

# vias from m1 up to a metal over a rectangle
proc stack {x1 y1 x2 y2 top} {
    via_area via1 $x1 $y1 $x2 $y2 0.06 0.06
    if {$top >= 3} {
        via_area via2 $x1 $y1 $x2 $y2 0.05 0.07
    }
    if {$top >= 4} {
        via_area via3 $x1 $y1 $x2 $y2 0.07 0.07
    }
}

proc stack_at {x y side top} {
    set half [expr {$side / 2.0}]
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $top
}

# m2 to m3 via on a vertical m2 line
proc via2_at {x y} {
    via_area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] 0.05 0.07
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hline {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# p-tap over a rectangle, contacted up to m1
proc tap_area {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li   [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect psc  [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect m1   [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# generator cell centred on (x, y), flipped in a mirrored frame
proc place {instance generator x y args} {
    lassign [world $x $y] ax ay
    box values [um $ax] [um $ay] [um $ax] [um $ay]
    magic::gencell sky130::$generator $instance {*}$args
    select cell $instance
    if {$::frame < 0} {
        sideways
        select cell $instance
    }
    return [centre_selection $ax $ay]
}

proc stripe_x {x nf pitch k} {
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# One nfet with its even stripes strapped in m2 at y - offset and its odd
# stripes at y + offset, each strap spanning its stripes. The gate rows get
# m1 bars on both ends of the fingers and, where the generator alternates
# its contacts, a poly bar on the side given (1 up, -1 down). Returns the
# height of that gate row.
proc nfet {instance x y w l nf side} {
    place $instance sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf $nf guard 0
    set pitch  [finger_pitch $l]
    set offset [expr {$w / 2.0 - 0.2}]
    foreach parity {0 1} ystrap [list [expr {$y - $offset}] [expr {$y + $offset}]] {
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set xs [stripe_x $x $nf $pitch $k]
            square m1 $xs $ystrap 0.26 0.32
            square via1 $xs $ystrap 0.26 0.26
        }
        set first [stripe_x $x $nf $pitch $parity]
        set last  [stripe_x $x $nf $pitch [expr {$nf - (($nf - $parity) % 2)}]]
        rect m2 [expr {$first - 0.16}] [expr {$ystrap - 0.16}] [expr {$last + 0.16}] [expr {$ystrap + 0.16}]
    }
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last  [expr {$x + ($nf / 2.0 - 0.5) * $pitch}]
    set head  [expr {max($l, 0.33) / 2.0}]
    set ygate [expr {$y + $side * ($w / 2.0 + 0.275)}]
    foreach yrow [list $ygate [expr {$y - $side * ($w / 2.0 + 0.275)}]] {
        rect m1 [expr {$first - 0.145}] [expr {$yrow - 0.115}] [expr {$last + 0.145}] [expr {$yrow + 0.115}]
    }
    if {$l < 0.3 && $nf > 1} {
        rect poly [expr {$first - $head}] [expr {$ygate - 0.165}] [expr {$last + $head}] [expr {$ygate + 0.165}]
    }
    return $ygate
}

# ---------------------------------------------------------------------------
# Supply straps and taps
# ---------------------------------------------------------------------------

load hoyvec_out

set strap_x [expr {$plate_inner - 0.5}]
rect m4 -$strap_x 0 $strap_x $vss_top
rect m4 -$edge $vdd_low $edge $top

# Substrate tap under the ground strap and up both sides of the column, so
# that every device row lies within reach of a tap.
set column_top [expr {$cascode_y + $cascode_w / 2.0 + 0.5}]
tap_area [expr {-$tap_x - 0.25}] [expr {$tap_y - 0.25}] [expr {$tap_x + 0.25}] [expr {$tap_y + 0.25}]
foreach sx {-1 1} {
    set x [expr {$sx * $tap_x}]
    tap_area [expr {$x - 0.25}] [expr {$tap_y - 0.25}] [expr {$x + 0.25}] $column_top
}

# ---------------------------------------------------------------------------
# Tail and diode
# ---------------------------------------------------------------------------

set tail_pitch [finger_pitch $tail_l]
set tail_offset [expr {$tail_w / 2.0 - 0.2}]
foreach y $tail_y index [lsearch -all $tail_y *] {
    nfet xtail$index 0 $y $tail_w $tail_l $tail_row_nf 1
    foreach side {-1 1} {
        set yrow [expr {$y + $side * ($tail_w / 2.0 + 0.275)}]
        rect m1 -$join_x [expr {$yrow - 0.115}] $join_x [expr {$yrow + 0.115}]
    }
}

# gate joins at both ends of the rows
set tail_bottom [expr {[lindex $tail_y 0] - $tail_w / 2.0 - 0.39}]
set tail_top    [expr {[lindex $tail_y end] + $tail_w / 2.0 + 0.39}]
foreach sx {-1 1} {
    vline m1 [expr {$sx * $join_x}] $tail_bottom $tail_top 0.3
}

# Ground risers on even stripes down to the strap, tail risers on odd
# stripes up to the top row, where the pair's tail lines land.
set ground_low [expr {$tap_y - 0.2}]
set ground_high [expr {[lindex $tail_y end] - $tail_offset}]
set tail_low  [expr {[lindex $tail_y 0] + $tail_offset}]
set tail_high [expr {[lindex $tail_y end] + $tail_offset}]
for {set k 0} {$k <= $tail_row_nf} {incr k 8} {
    set x [stripe_x 0 $tail_row_nf $tail_pitch $k]
    stack [expr {$x - 0.6}] [expr {$tap_y - 0.2}] [expr {$x + 0.6}] [expr {$tap_y + 0.2}] 4
    vline m3 $x $ground_low $ground_high 0.4
    foreach y $tail_y {
        via2_at $x [expr {$y - $tail_offset}]
    }
}
foreach k [concat {3 11 19} [lmap k {19 11 3} {expr {$tail_row_nf - $k}}]] {
    set x [stripe_x 0 $tail_row_nf $tail_pitch $k]
    vline m3 $x $tail_low $tail_high 0.4
    foreach y $tail_y {
        via2_at $x [expr {$y + $tail_offset}]
    }
}

# Diode beside the middle row, drain and gates on the right-hand join and
# source on the tap.
set diode_row [lindex $tail_y 1]
place xdiode sky130_fd_pr__nfet_01v8 $diode_x $diode_row w $diode_w l $diode_l nf 1 guard 0
set diode_pitch [finger_pitch $diode_l]
set diode_drain  [expr {$diode_x - $diode_pitch / 2.0}]
set diode_source [expr {$diode_x + $diode_pitch / 2.0}]
foreach side {-1 1} {
    set yrow [expr {$diode_row + $side * ($diode_w / 2.0 + 0.275)}]
    rect m1 $join_x [expr {$yrow - 0.115}] [expr {$diode_x + 0.145}] [expr {$yrow + 0.115}]
}
hline m1 $diode_row $join_x $diode_drain 0.3
hline m1 $diode_row $diode_source $tap_x 0.3

# bias current out to the lane on the right
via_area via1 [expr {$join_x - 0.13}] [expr {$ib_y - 0.13}] [expr {$join_x + 0.13}] [expr {$ib_y + 0.13}] 0.06 0.06
hline m2 $ib_y $join_x [expr {$ib_lane + 0.2}] 0.4
vline m2 $ib_lane [expr {$ib_y - 0.2}] $ib_port 0.4
via2_at $ib_lane $ib_port
hline m3 $ib_port [expr {$ib_lane - 0.2}] $edge 0.6

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

set pair_pitch  [finger_pitch $pair_l]
set pair_offset [expr {$pair_w / 2.0 - 0.2}]
set tail_strap  [expr {$pair_y - $pair_offset}]
set drain_strap [expr {$pair_y + $pair_offset}]
set unit_nets   [dict create A {GATEP CASN} B {GATEN CASP}]
set spans       [dict create GATEP {} GATEN {} CASP {} CASN {}]

foreach kind $unit_order index [lsearch -all $unit_order *] {
    set x [expr {($index - ([llength $unit_order] - 1) / 2.0) * $unit_pitch}]
    set name [expr {$kind eq "D" ? "xdummy$index" : "xin[string tolower $kind]$index"}]
    nfet $name $x $pair_y $pair_w $pair_l $unit_nf -1

    if {$kind eq "D"} {
        # dummy unit wholly on the tap
        set out [expr {$x < 0 ? -$tap_x : $tap_x}]
        rect m1 [expr {min($x, $out)}] [expr {$pair_gate - 0.115}] [expr {max($x, $out)}] [expr {$pair_gate + 0.115}]
        set reach [expr {$pair_pitch + 0.16}]
        rect m2 [expr {min($x - $reach, $out - 0.16)}] [expr {$drain_strap - 0.16}] \
                [expr {max($x + $reach, $out + 0.16)}] [expr {$drain_strap + 0.16}]
        foreach k {0 2} {
            set xs [stripe_x $x $unit_nf $pair_pitch $k]
            square m1 $xs $drain_strap 0.26 0.32
            square via1 $xs $drain_strap 0.26 0.26
        }
        square via1 $out $drain_strap 0.26 0.26
        continue
    }

    lassign [dict get $unit_nets $kind] gate drain
    dict lappend spans $gate $x
    dict lappend spans $drain $x

    # gate down to its bus
    via1 $x $pair_gate h
    set bus [dict get $gate_bus $gate]
    vline m2 $x [expr {$bus - 0.2}] $pair_gate 0.32
    via2_at $x $bus

    # drain up to its bus
    set bus [dict get $cas_bus $drain]
    vline m2 $x $drain_strap [expr {$bus + 0.2}] 0.32
    via2_at $x $bus
}

# one tail strap over the active units, with lines down to the tail between units
set active [expr {([llength $unit_order] - 3) / 2.0 * $unit_pitch + $pair_pitch + 0.16}]
rect m2 -$active [expr {$tail_strap - 0.16}] $active [expr {$tail_strap + 0.16}]
for {set index 2} {$index < [llength $unit_order] - 1} {incr index} {
    set x [expr {($index - [llength $unit_order] / 2.0) * $unit_pitch}]
    vline m2 $x [expr {$tail_high - 0.16}] [expr {$tail_strap + 0.16}] 0.4
}

# ---------------------------------------------------------------------------
# Cascodes
# ---------------------------------------------------------------------------

set cascode_pitch  [finger_pitch $cascode_l]
set cascode_offset [expr {$cascode_w / 2.0 - 0.2}]
set source_strap   [expr {$cascode_y - $cascode_offset}]
set drain_top      [expr {$cascode_y + $cascode_offset}]

# Source drops sit clear of the pair's drain lines, drain lines clear of the
# inner load lines.
foreach sx {1 -1} names {{xcasp CASP OUTP} {xcasn CASN OUTN}} {
    set frame $sx
    lassign $names instance source drain
    nfet $instance -$cascode_x $cascode_y $cascode_w $cascode_l $cascode_nf -1
    foreach k {6 8 10 12 14} {
        set x [stripe_x -$cascode_x $cascode_nf $cascode_pitch $k]
        set bus [dict get $cas_bus $source]
        vline m2 $x [expr {$bus - 0.2}] $source_strap 0.4
        via2_at $x $bus
        dict lappend spans $source [expr {$sx * $x}]
    }
    foreach k {3 5 7 9 11} {
        set x [stripe_x -$cascode_x $cascode_nf $cascode_pitch $k]
        set bus [dict get $out_bus $drain]
        vline m2 $x $drain_top [expr {$bus + 0.2}] 0.4
        via2_at $x $bus
        dict lappend spans $drain [expr {$sx * $x}]
    }

    # gate bar out to the supply riser
    hline m1 $cascode_gate -$cascode_riser -$cascode_x 0.23
    stack_at -$cascode_riser $cascode_gate 0.4 4
    vline m4 -$cascode_riser $cascode_gate $vdd_low 0.6
}
set frame 1

# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------

# Segments in the order dummy, P, N, N, P, dummy, upper heads on the supply
# strap. The dummies are shorted along their length.
set load_order {D OUTP OUTN OUTN OUTP D}
set load_count [llength $load_order]
set load_pitch [expr {$load_w + 0.48}]
set load_generator [format sky130_fd_pr__res_high_po_%s [string map {. p} [format %.2f $load_w]]]
place xload $load_generator 0 $load_y w $load_w l $load_l nx $load_count guard 0
set head_low  [expr {$load_y - $load_l / 2.0 - 1.0}]
set head_high [expr {$load_y + $load_l / 2.0 + 1.0}]
set head_half [expr {$load_w / 2.0 - 0.25}]
foreach net $load_order index [lsearch -all $load_order *] {
    set x [expr {($index - ($load_count - 1) / 2.0) * $load_pitch}]
    stack [expr {$x - $head_half}] [expr {$head_high - 0.7}] [expr {$x + $head_half}] [expr {$head_high + 0.7}] 4
    if {$net eq "D"} {
        rect m1 [expr {$x - $head_half}] $head_low [expr {$x + $head_half}] $head_high
        continue
    }
    via_area via1 [expr {$x - $head_half}] [expr {$head_low - 0.7}] [expr {$x + $head_half}] [expr {$head_low + 0.7}] 0.06 0.06
    set bus [dict get $out_bus $net]
    rect m2 [expr {$x - 0.4}] [expr {$bus - 0.3}] [expr {$x + 0.4}] $head_low
    via_area via2 [expr {$x - 0.3}] [expr {$bus - 0.15}] [expr {$x + 0.3}] [expr {$bus + 0.15}] 0.05 0.07
    dict lappend spans $net $x
}

# outputs up to the top edge beside the loads
foreach net {OUTP OUTN} sx {-1 1} {
    set x [expr {$sx * $out_riser}]
    dict lappend spans $net $x
    vline m3 $x [dict get $out_bus $net] $top 0.6
}

# ---------------------------------------------------------------------------
# Buses
# ---------------------------------------------------------------------------

# The gate buses run on into the MIM bottom plates.
dict lappend spans GATEP [expr {-$plate_inner - 0.6}]
dict lappend spans GATEN [expr {$plate_inner + 0.6}]
foreach {net y} [concat $gate_bus $cas_bus $out_bus] {
    set xs [dict get $spans $net]
    set width [expr {$net in {OUTP OUTN} ? 0.6 : 0.5}]
    hline m3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $width
}

# ---------------------------------------------------------------------------
# Coupling MIMs and bias resistors
# ---------------------------------------------------------------------------

# Top plate on the summing node, bottom plate on the gate bus. Each top
# plate reaches the bottom edge in m4.
set bias_generator [format sky130_fd_pr__res_high_po_%s [string map {. p} [format %.2f $bias_w]]]
foreach sx {1 -1} names {{xccp xrbp GATEP} {xccn xrbn GATEN}} {
    set frame $sx
    lassign $names cap resistor gate
    lassign [place $cap sky130_fd_pr__cap_mim_m3_1 -$mim_x $mim_y w $coupling_w l $coupling_l] width height
    if {abs($width - $coupling_w - 1.86) > 0.01 || abs($height - $coupling_l - 0.4) > 0.01} {
        error "$cap: the generator's MIM cell is $width x $height um, not the expected outline"
    }
    rect m4 [expr {-$mim_x - 2.0}] 0 [expr {-$mim_x + 2.0}] 1.0

    place $resistor $bias_generator -$bias_x $bias_y w $bias_w l $bias_l guard 0
    stack_at -$bias_x [dict get $gate_bus $gate] 0.6 3
    stack_at -$bias_x $vcm_y 0.6 4
}
set frame 1

# common-mode feed across the tail to the lane on the right
hline m4 $vcm_y [expr {-$bias_x - 0.4}] [expr {$vcm_lane + 0.3}] 0.8
vline m4 $vcm_lane $vcm_y [expr {$vcm_port + 0.3}] 0.6
hline m4 $vcm_port [expr {$vcm_lane - 0.3}] $edge 0.6

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

port_label SUMP metal4 -$mim_x 0.3
port_label SUMN metal4 $mim_x 0.3
port_label OUTP metal3 -$out_riser [expr {$top - 0.3}]
port_label OUTN metal3 $out_riser [expr {$top - 0.3}]
port_label IB_OUT metal3 [expr {$edge - 0.3}] $ib_port
port_label VCM_OUT metal4 [expr {$edge - 0.3}] $vcm_port
port_label VDD metal4 0 [expr {($vdd_low + $top) / 2.0}]
port_label VSS metal4 0 [expr {$vss_top / 2.0}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

close_block hoyvec_out
