# ---------------------------------------------------------------------------
# hoyvec.tcl    top-level placement and wiring of the macro
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set blocks {hoyvec_bias hoyvec_lna hoyvec_ppf hoyvec_vm hoyvec_out}

# Every block keeps its generated cells in its own folder. The generators
# name a cell by its parameters, so two blocks can hold one cell of the
# same name, which is fine while the two are drawn alike and would
# otherwise overwrite each other here.
proc drawing {path} {
    set channel [open $path]
    set lines [lsearch -all -inline -not [split [read $channel] \n] timestamp*]
    close $channel
    return $lines
}

set owner [dict create]
foreach block $blocks {
    foreach path [glob -nocomplain [file join $root build layout $block *.mag]] {
        set name [file tail $path]
        if {[dict exists $owner $name] && [drawing [dict get $owner $name]] ne [drawing $path]} {
            error "cell $name differs between [dict get $owner $name] and $path"
        }
        dict set owner $name $path
    }
}

open_block hoyvec
crashbackups stop
drc off
foreach block $blocks {
    gds read [file join $root build layout $block.gds]
}
load hoyvec

proc world {x y} {
    return [list $x $y]
}

# ---------------------------------------------------------------------------
# Wires and vias
# ---------------------------------------------------------------------------

# wire of a width along x or y between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# cut layer, the metal below and above, the cut layer's paint (cut and
# border, as Magic cuts it) and the two pads
set cuts {
    1 {via1 m1 m2 0.26 0.32 0.32}
    2 {via2 m2 m3 0.28 0.44 0.5}
    3 {via3 m3 m4 0.32 0.5  0.5}
    4 {via4 m4 m5 1.18 1.3  1.6}
}

# wire along y from height y to an edge of the macro, ending on it
proc edge_wire {layer width x y edge} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y, $edge)}] [expr {$x + $half}] [expr {max($y, $edge)}]
}

# stack of vias at (x, y) from metal low to metal high
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $::cuts $level] cut below above side pad_below pad_above
        square $below $x $y $pad_below $pad_below
        square $above $x $y $pad_above $pad_above
        square $cut $x $y $side $side
    }
}

# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

# moves the selected instance by (dx, dy) um
proc shift {dx dy} {
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]]}
    select clear
}

# Each block's own origin lands on the point given, so the landings below
# are the block's own coordinates plus its origin.
proc place_block {cell instance x y} {
    box values 0 0 0 0
    getcell $cell
    identify $instance
    lassign [box values] x1 y1
    load $cell
    select top cell
    lassign [box values] cx1 cy1
    load hoyvec
    select cell $instance
    shift [expr {$x - [magic::i2u $x1] + [magic::i2u $cx1]}] [expr {$y - [magic::i2u $y1] + [magic::i2u $cy1]}]
}

# A block flipped left to right and turned a quarter clockwise, with its
# outline's lower left corner at (x, y).
proc place_turned {cell instance x y} {
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    sideways
    select cell $instance
    clockwise 90
    select cell $instance
    lassign [box values] x1 y1
    shift [expr {$x - [magic::i2u $x1]}] [expr {$y - [magic::i2u $y1]}]
}

# macro edges
set bottom -72.0
set top    242.0

# The filter sits on the LNA's axis over it, and the VM core's input
# risers sit over the filter's outputs.
set lna_x  0.0
set lna_y  0.0
set ppf_x  0.0
set ppf_y  38.4
set vm_x   -122.8
set vm_y   151.5

place_block hoyvec_lna XLNA $lna_x $lna_y
place_block hoyvec_ppf XPPF $ppf_x $ppf_y
place_block hoyvec_vm  XVM  $vm_x  $vm_y

# The output stage is turned so that its inputs face the core's summing
# buses, SUMP below SUMN as in the core, and centred on them.
set sum_y   [dict create SUMP [expr {$vm_y + 39.76}] SUMN [expr {$vm_y + 43.36}]]
set sum_end [expr {$vm_x + 157.12}]
set out_x   40.0
set out_y   [expr {([dict get $sum_y SUMP] + [dict get $sum_y SUMN]) / 2.0 - 44.26}]
place_turned hoyvec_out XOUT $out_x $out_y

# The bias stands beside the stage, on the macro's lower edge, its outputs
# facing the channel between them.
set bias_x 97.0
set bias_y $bottom
place_block hoyvec_bias XBIAS $bias_x $bias_y

# ---------------------------------------------------------------------------
# LNA to filter
# ---------------------------------------------------------------------------

# Each output leaves its landing pad in m4, which is clear above the
# output stripes, crosses the gap over the LNA and enters the filter's
# input plate from below in m3. The N route is the P route mirrored.
set gap_y 35.4
foreach side {-1 1} {
    set xo [expr {$side * 25.5}]
    set xi [expr {$side * 29.59}]
    stack $xo 13.5 3 4
    wire m4 0.6 $xo 13.5 $xo $gap_y
    wire m4 0.6 $xo $gap_y $xi $gap_y
    stack $xi $gap_y 3 4
    wire m3 0.6 $xi $gap_y $xi [expr {$ppf_y + 0.6}]
}

# ---------------------------------------------------------------------------
# Filter to VM core
# ---------------------------------------------------------------------------

# The core's input risers are extended down to the gap under it, where
# each filter output jogs in m4 to its riser. The core takes its inputs in
# the order IP IN QP QN about its ground riser, and the filter gives them
# as IP QP QN IN, so IN crosses the Q pair and the routes differ by a few
# micrometres.
set filter_top [expr {$ppf_y + 100.94}]
set jog [dict create IP 141.6 IN 141.6 QP 144.4 QN 144.4]
set filter_x [dict create IP -15.0 QP -5.0 QN 5.0 IN 15.0]
set input_riser [dict create IP {119.8 24.21} IN {121.8 19.81} QP {123.8 22.01} QN {125.8 26.41}]
dict for {net riser} $input_riser {
    lassign $riser rx ry
    set xr [expr {$vm_x + $rx}]
    set yr [expr {$vm_y + $ry}]
    set xf [dict get $filter_x $net]
    set yj [dict get $jog $net]
    wire m3 0.4 $xf [expr {$filter_top - 0.4}] $xf $yj
    stack $xf $yj 3 4
    wire m4 0.4 $xf $yj $xr $yj
    stack $xr $yj 3 4
    wire m3 0.34 $xr $yj $xr $yr
}

# ---------------------------------------------------------------------------
# VM core to output stage
# ---------------------------------------------------------------------------

# The summing buses leave the core's right end in m4 and turn away from
# each other to the stage's inputs, so the two routes are mirror images
# about the stage's axis.
set sum_x [expr {$out_x - 3.0}]
foreach {net port_y} [list SUMP [expr {$out_y + 12.13}] SUMN [expr {$out_y + 76.39}]] {
    set y [dict get $sum_y $net]
    wire m4 0.6 [expr {$sum_end - 0.3}] $y $sum_x $y
    wire m4 1.0 $sum_x $y $sum_x $port_y
    wire m4 1.0 $sum_x $port_y [expr {$out_x + 1.0}] $port_y
}

# The stage's outputs leave its right edge under its VDD strap in m3 and
# rise in m4 to the macro's upper edge, where they are its pins.
set out_right [expr {$out_x + 48.0}]
set rfout [dict create RFOUT_P [list [expr {$out_y + 32.76}] 90.5] RFOUT_N [list [expr {$out_y + 55.76}] 94.5]]
dict for {net place} $rfout {
    lassign $place y x
    wire m3 0.6 [expr {$out_right - 0.3}] $y $x $y
    stack $x $y 3 4
    edge_wire m4 1.0 $x $y $top
}

# ---------------------------------------------------------------------------
# Control pins
# ---------------------------------------------------------------------------

# The core's control, supply and reference risers leave its lower left
# corner in a staircase, one column each at a pitch of 0.8 um. The twelve
# control risers run on in m3 to the macro's lower edge, where they are its
# pins, and the decoupling MIMs sit on both sides of that bundle: I on the
# right and Q on the left, their top plates tied across in m4.
set core_riser [dict create \
    VSS     {-4.4  0.8}   VDD     {-5.2  1.6}   IB_VM   {-6.0  2.4} \
    I_B0    {-6.8  3.2}   I_B1    {-7.6  4.0}   I_B2    {-8.4  4.8} \
    I_B3    {-9.2  5.6}   Q_B0    {-10.0 6.4}   Q_B1    {-10.8 7.2} \
    Q_B2    {-11.6 8.0}   Q_B3    {-12.4 8.8}   I_SGN   {-13.2 31.81} \
    I_SGN_B {-14.0 32.61} Q_SGN   {-14.8 33.41} Q_SGN_B {-15.6 34.21}]

proc riser_x {net} {
    return [expr {$::vm_x + [lindex [dict get $::core_riser $net] 0]}]
}

proc riser_y {net} {
    return [expr {$::vm_y + [lindex [dict get $::core_riser $net] 1]}]
}

set controls {I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B}
foreach net $controls {
    edge_wire m3 0.34 [riser_x $net] [riser_y $net] $bottom
}

# 2 pF MIMs, 31.6 um a side, in two columns of six
set mim_side 31.6
set mim_pitch 34.0
set mim_top 138.0
set column_x [dict create I -108.0 Q -158.0]

proc mim {instance x y flip} {
    box values [um $x] [um $y] [um $x] [um $y]
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $::mim_side
    dict set params l $::mim_side
    dict set params wmax 0
    dict set params lmax 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance {*}$params
    select cell $instance
    if {$flip} {
        sideways
        select cell $instance
    }
    return [centre_selection $x $y]
}

# The generator puts the bottom plate's m4 strip on the cell's +x side.
# The Q column is flipped, so that every top plate faces the bundle and
# every strip faces out, under a VSS line in m5.
set vss_lines {}
foreach side {I Q} {
    set flip [expr {$side eq "Q"}]
    set x [dict get $column_x $side]
    foreach bit {B0 B1 B2 B3 SGN SGN_B} row {0 1 2 3 4 5} {
        set net ${side}_$bit
        set y [expr {$mim_top - $mim_side / 2.0 - 0.2 - $row * $mim_pitch}]
        lassign [mim XC$net $x $y $flip] width height
        set outer [expr {$flip ? -1 : 1}]
        set plate_edge [expr {$x - $outer * ($width / 2.0 - 1.0)}]
        wire m4 1.0 $plate_edge $y [riser_x $net] $y
        stack [riser_x $net] $y 3 4
        set strip [expr {$x + $outer * ($width / 2.0 - 0.26)}]
        stack $strip $y 4 5
        dict set vss_lines $side $strip
    }
}

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

# VSS runs in m5 over the MIM strips and joins below them; VDD is one m4
# spine between the MIMs and the LNA. The core's supply risers turn out of
# the bundle in m3 just under the core.
set vss_x [dict get $vss_lines I]
set vdd_x -80.0
set vss_turn 144.5
set vdd_turn 142.5
set ib_vm_turn 140.6
set ib_vm_x    -62.0

foreach side {I Q} {
    set x [dict get $vss_lines $side]
    edge_wire m5 2.0 $x [expr {$side eq "I" ? $vss_turn : $mim_top}] $bottom
}
wire m5 2.5 [dict get $vss_lines Q] [expr {$bottom + 2.5}] $vss_x [expr {$bottom + 2.5}]
edge_wire m4 3.0 $vdd_x $vdd_turn $bottom

# core
wire m3 0.34 [riser_x VSS] [riser_y VSS] [riser_x VSS] $vss_turn
wire m3 0.44 [riser_x VSS] $vss_turn $vss_x $vss_turn
stack $vss_x $vss_turn 3 5
wire m3 0.34 [riser_x VDD] [riser_y VDD] [riser_x VDD] $vdd_turn
wire m3 0.4 [riser_x VDD] $vdd_turn $vdd_x $vdd_turn
stack $vdd_x $vdd_turn 3 4

# LNA, at its ground rail and at its m4 supply strip
set lna_vss {2.21 8.25}
set lna_vdd {0.0 -10.5}
set vdd_low -62.0
lassign $lna_vss x y
stack $x $y 2 5
wire m5 2.0 $x $y $x $gap_y
lassign $lna_vdd x y
stack $x $y 4 5
wire m5 2.0 $x $y $x $vdd_low
stack $x $vdd_low 4 5

# filter, at its ground riser
stack -51.29 [expr {$ppf_y + 75.18}] 3 5
wire m5 2.0 -51.29 [expr {$ppf_y + 75.18}] $vss_x [expr {$ppf_y + 75.18}]

# Output stage and bias. VDD rises in m4 up the channel between them and
# crosses in m5 to the bias's rail. VSS runs in m5 along the stage's axis,
# where it loads both halves alike, to the bias's ground strip. The VDD run
# under the LNA and the ground strap over it span the macro from the left.
set channel_vdd [expr {$out_right - 1.5}]
set bias_vss_x  [expr {$bias_x + 117.5}]
set bias_vdd_x  [expr {$bias_x + 113.0}]
set out_axis    [expr {$out_y + 44.26}]
set vdd_cross   [expr {$out_y + 21.0}]
wire m4 3.0 $channel_vdd $vdd_low $channel_vdd [expr {$out_y + 0.5}]
wire m4 2.0 $vdd_x $vdd_low $channel_vdd $vdd_low
stack $channel_vdd $vdd_cross 4 5
wire m5 2.0 $channel_vdd $vdd_cross $bias_vdd_x $vdd_cross
stack $bias_vdd_x $vdd_cross 3 5
stack [expr {$out_x + 1.5}] $out_axis 4 5
wire m5 2.0 [expr {$out_x + 1.5}] $out_axis $bias_vss_x $out_axis
stack $bias_vss_x $out_axis 3 5
wire m5 2.0 $vss_x $gap_y $bias_vss_x $gap_y
stack $bias_vss_x $gap_y 3 5

# The core's loads also take VDD from their own rail, through a stack at
# its clear end and an m5 strap along the macro's upper edge to the stage's
# VDD strap.
set load_vdd [list [expr {$vm_x + 131.82}] [expr {$vm_y + 47.44}]]
set vdd_top [expr {$top - 3.5}]
lassign $load_vdd x y
stack $x $y 1 5
wire m5 2.0 $x $y $x $vdd_top
wire m5 2.0 $x $vdd_top $channel_vdd $vdd_top
wire m5 2.0 $channel_vdd $vdd_top $channel_vdd [expr {$out_y + 87.0}]
stack $channel_vdd [expr {$out_y + 87.0}] 4 5

# ---------------------------------------------------------------------------
# References
# ---------------------------------------------------------------------------

# IB_VM leaves the bundle under the core and crosses the gap in m2
wire m3 0.34 [riser_x IB_VM] [riser_y IB_VM] [riser_x IB_VM] $ib_vm_turn
wire m3 0.4 [riser_x IB_VM] $ib_vm_turn $ib_vm_x $ib_vm_turn
stack $ib_vm_x $ib_vm_turn 2 3

# VCM_VM leaves the filter's centre strap downwards into the gap
set vcm_vm_y 33.8
wire m1 0.5 0.0 [expr {$ppf_y + 0.5}] 0.0 $vcm_vm_y
stack 0.0 $vcm_vm_y 1 2

# IB_LNA leaves the LNA's reference bar in m2, down the gap between its
# input MIM and its filter MIM, where m3 would stand too near the MIM's
# plates, and runs on in m4
set lna_ib {-14.5 -8.3}
set ib_lna_x -17.8
set ib_lna_y -66.0
lassign $lna_ib x y
stack $x $y 1 2
wire m2 0.4 $x $y $ib_lna_x $y
wire m2 0.4 $ib_lna_x $y $ib_lna_x $ib_lna_y
stack $ib_lna_x $ib_lna_y 2 4

# The bias's outputs each take their own track in the channel. Every via
# stays outside the bias, whose own vias sit under its port pads.
set bias_port [dict create IB_LNA 150.0 IB_VM 154.0 IB_OUT 158.0 VCM_VM 162.0 VCM_OUT 60.0]
proc bias_port {net} {
    return [expr {$::bias_y + [dict get $::bias_port $net]}]
}
set pad_x  [expr {$bias_x + 0.6}]
set land_x [expr {$bias_x - 0.4}]

# IB_LNA in m4, up the channel
set track 90.5
wire m4 0.6 $ib_lna_x $ib_lna_y $track $ib_lna_y
wire m4 0.6 $track $ib_lna_y $track [bias_port IB_LNA]
wire m4 0.6 $track [bias_port IB_LNA] $land_x [bias_port IB_LNA]
stack $land_x [bias_port IB_LNA] 3 4
wire m3 0.6 $land_x [bias_port IB_LNA] $pad_x [bias_port IB_LNA]

# VCM_VM in m2
set track 92.5
wire m2 0.4 0.0 $vcm_vm_y $track $vcm_vm_y
wire m2 0.4 $track $vcm_vm_y $track [bias_port VCM_VM]
wire m2 0.4 $track [bias_port VCM_VM] $land_x [bias_port VCM_VM]
stack $land_x [bias_port VCM_VM] 2 3
wire m3 0.6 $land_x [bias_port VCM_VM] $pad_x [bias_port VCM_VM]

# IB_VM in m2 across the gap, then m3 down the channel
set track 94.0
wire m2 0.4 $ib_vm_x $ib_vm_turn $track $ib_vm_turn
stack $track $ib_vm_turn 2 3
wire m3 0.4 $track $ib_vm_turn $track [bias_port IB_VM]
wire m3 0.6 $track [bias_port IB_VM] $pad_x [bias_port IB_VM]

# IB_OUT in m3 and VCM_OUT in m1, up the channel and over the stage's top
set track 95.5
set ib_out_top [expr {$top - 2.5}]
set vcm_out_top [expr {$top - 1.5}]
set out_port_y [expr {$out_y + 88.22}]
wire m3 0.6 $pad_x [bias_port IB_OUT] $track [bias_port IB_OUT]
wire m3 0.4 $track [bias_port IB_OUT] $track $ib_out_top
wire m3 0.4 $track $ib_out_top 65.0 $ib_out_top
wire m3 0.6 65.0 $ib_out_top 65.0 [expr {$out_port_y - 0.3}]

stack $land_x [bias_port VCM_OUT] 1 3
wire m3 0.6 $land_x [bias_port VCM_OUT] $pad_x [bias_port VCM_OUT]
wire m1 0.4 $land_x [bias_port VCM_OUT] $land_x $vcm_out_top
wire m1 0.4 $land_x $vcm_out_top 67.0 $vcm_out_top
stack 67.0 $vcm_out_top 1 4
wire m4 0.6 67.0 $vcm_out_top 67.0 [expr {$out_port_y - 0.3}]

# ---------------------------------------------------------------------------
# RF input
# ---------------------------------------------------------------------------

# The LNA's input strips run on to the lower edge, where they are the
# macro's pins in m5.
foreach side {-1 1} {
    set x [expr {$side * 69.07}]
    wire m4 0.48 $x -57.0 $x -59.0
    stack $x -59.0 4 5
    edge_wire m5 2.0 $x -59.0 $bottom
}

# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

# inner nets, named as in the schematic
foreach {net layer x y} [list \
    LNA_P  metal4 -25.5             25.0 \
    LNA_N  metal4 25.5              25.0 \
    IP     metal3 -15.0             [expr {$filter_top + 0.5}] \
    QP     metal3 -5.0              [expr {$filter_top + 0.5}] \
    QN     metal3 5.0               [expr {$filter_top + 0.5}] \
    IN     metal3 15.0              [expr {$filter_top + 0.5}] \
    IB_LNA metal2 $ib_lna_x         -30.0 \
    IB_VM  metal3 -100.0            $ib_vm_turn \
    VCM_VM metal2 30.0              $vcm_vm_y \
    SUMP   metal4 $sum_x            [expr {[dict get $sum_y SUMP] - 10.0}] \
    SUMN   metal4 $sum_x            [expr {[dict get $sum_y SUMN] + 10.0}] \
    IB_OUT metal3 80.0              $ib_out_top \
    VCM_OUT metal1 80.0             $vcm_out_top] {
    port_label $net $layer $x $y
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

# Every pin is a label on metal that reaches the macro's lower or upper
# edge. Pins are numbered in the schematic's port order.
set order {VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B}

proc pin {net layer x width edge use} {
    set y [expr {$edge eq "top" ? $::top - 0.5 : $::bottom}]
    box values [um [expr {$x - $width / 2.0}]] [um $y] [um [expr {$x + $width / 2.0}]] [um [expr {$y + 0.5}]]
    label $net c $layer
    port make [expr {[lsearch -exact $::order $net] + 1}]
    port use $use
    port class inout
}

foreach {net layer x width edge use} [list \
    VDD     metal4 $vdd_x       3.0  bottom power \
    VSS     metal5 $vss_x       2.0  bottom ground \
    RFIN_P  metal5 -69.07       2.0  bottom signal \
    RFIN_N  metal5 69.07        2.0  bottom signal \
    RFOUT_P metal4 [lindex [dict get $rfout RFOUT_P] 1] 1.0 top signal \
    RFOUT_N metal4 [lindex [dict get $rfout RFOUT_N] 1] 1.0 top signal] {
    pin $net $layer $x $width $edge $use
}
foreach net $controls {
    pin $net metal3 [riser_x $net] 0.34 bottom signal
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
writeall force
gds write ../hoyvec.gds
lef write ../hoyvec.lef
quit -noprompt
