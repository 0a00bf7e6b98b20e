# ---------------------------------------------------------------------------
# model.tcl    model fit from block runs, and agreement with the chain
# ---------------------------------------------------------------------------

# The front-end run measures the LNA and the filter with the VM core and
# output stage as their load, and the back-end run the VM core, driven at its
# gates, and the output stage. The bench wires these runs itself, so only the
# chain run sees the top level's connections. Both block runs carry the top
# level's wiring capacitance on the nets that they hold.

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project measure model.tcl]
source [file join $project benches deck.tcl]
source [file join $project measure netlist.tcl]
namespace import recording::fail recording::write_text

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

set top [file join $project build top hoyvec.spice]
set environment [deck::environment $top]
dict with environment {}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set carrier   2.44e9
set period    [expr {1 / $carrier}]

# max-gain and min-gain states of the code table, as signed codes of I and Q
set states    {{15 0} {11 11} {0 15} {-11 11} {-15 0} {-11 -11} {0 -15} {11 -11}}
set min_gain  {{3 0} {2 2} {0 3} {-2 2} {-3 0} {-2 -2} {0 -3} {2 -2}}

# Off-table pairs, two a quadrant, for the agreement only. Their magnitudes
# (5 6 7 9 10 12 13 14) are used by neither the code table nor the fit.
set pairs     {{13 5} {5 13} {-7 9} {-12 5} {-9 -6} {-5 -14} {6 -10} {14 -7}}

# filter loads, and VGA points {code_i code_q driven_path}
set loads     {{0 0} {15 0} {0 15} {11 11} {15 15} {4 8} {8 4}}
set vga_runs  {
    {1 0 i} {2 0 i} {4 0 i} {8 0 i} {15 0 i} {11 0 i} {-15 0 i} {11 11 i} {15 15 i}
    {0 1 q} {0 2 q} {0 4 q} {0 8 q} {0 15 q} {0 11 q} {0 -15 q} {11 11 q} {15 15 q}
}

# Compression is read at -22 dBm available, near the chain's own 1 dB
# point, against -42 dBm. Each level lasts 12 carrier cycles and is fitted
# over its last 6.
set emf_small [expr {sqrt(8 * 100 * 1e-3 * pow(10, -4.2))}]
set emf_large [expr {sqrt(8 * 100 * 1e-3 * pow(10, -2.2))}]
set slot      [expr {12 * $period}]
set window    [expr {6 * $period}]
set tran_step 10p

# the model's common-mode resistors on the outputs
set out_rcm   10e3

# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

# stepped envelope, small then large
proc envelope {name small large slot} {
    set edge [expr {$slot + 0.1e-9}]
    return "V$name $name 0 PWL(0 $small $slot $small $edge $large [expr {2 * $slot}] $large)"
}

proc read_plots {name count} {
    global workdir
    set path [file join $workdir $name]
    if {[catch {raw::read $path} plots]} {
        fail $plots
    }
    if {[llength $plots] != $count} {
        fail "$name holds [llength $plots] plots where $count are expected"
    }
    return $plots
}

# one complex value of an ac plot of one point
proc phasor {plot positive {negative ""}} {
    if {$negative eq ""} {
        set values [raw::vector $plot $positive]
    } else {
        set values [bench::difference $plot $positive $negative]
    }
    if {[llength $values] != 1} {
        error "plot \"[dict get $plot plotname]\" holds [llength $values] points, not one"
    }
    return [lindex $values 0]
}

# fundamental amplitude of a differential node pair over a window
proc amplitude {plot positive negative frequency from to} {
    set time [raw::vector $plot time]
    set values [lmap a [raw::vector $plot $positive] b [raw::vector $plot $negative] {expr {$a - $b}}]
    return [dict get [sine::fit $time $values $frequency $from $to] amplitude]
}

proc level_windows {} {
    global slot window
    return [list \
        [expr {$slot - $window}] $slot \
        [expr {2 * $slot - $window}] [expr {2 * $slot}]]
}

# Top-level wiring on the nets of a block run, read from the benches' top
# level. A capacitor to a net that the run does not hold goes to ground.
proc wire_loads {nets} {
    global top
    set cards {}
    foreach line [netlist::lines $top] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match CT* [lindex $fields 0]] || [llength $fields] != 4} continue
        lassign $fields name a b value
        if {$a ni $nets && $b ni $nets} continue
        set a [expr {$a in $nets ? $a : 0}]
        set b [expr {$b in $nets ? $b : 0}]
        if {$a ne $b} {
            lappend cards "$name $a $b $value"
        }
    }
    return [join $cards \n]
}

set filter_nets {LNA_P LNA_N IP IN QP QN}
set other_nets  {SUMP SUMN IB_LNA IB_VM IB_OUT VCM_VM VCM_OUT}

# ---------------------------------------------------------------------------
# Front-end block run
# ---------------------------------------------------------------------------

set experiments {}
lappend experiments {*}[deck::code_alters 0 0 $vdd] "op" "write front_op.raw i(VDDB) i(VDDL)"
foreach load $loads {
    lappend experiments {*}[deck::code_alters {*}$load $vdd] "ac lin 1 $carrier $carrier" \
        "write front_ac.raw v(emf) v(srcp) v(srcn) v(inp) v(inn) v(LNA_P) v(LNA_N) v(IP) v(IN) v(QP) v(QN)"
}
lappend experiments {*}[deck::code_alters 11 11 $vdd] "tran $tran_step [expr {2 * $slot}]" \
    "write front_tran.raw v(inp) v(inn) v(LNA_P) v(LNA_N) v(IP) v(IN) v(QP) v(QN)"

write_text [file join $workdir front.sp] "hoyvec_lna and hoyvec_ppf block run, loaded by the VM core and output stage

.include $header
.include $netlist

VDDB   VDD_BIAS 0  $vdd
VDDL   VDD_LNA  0  $vdd
VDDR   VDD_REST 0  $vdd

XBIAS  VDD_BIAS 0 IB_LNA IB_VM IB_OUT VCM_VM VCM_OUT  hoyvec_bias

* 100 ohm differential source, unit EMF for ac, stepped tone for the transient
[envelope envelope $emf_small $emf_large $slot]
BEMF   tone 0  V = v(envelope) * sin(2 * pi * $carrier * time)
[deck::source tone {dc 0 ac 1}]

XLNA   VDD_LNA 0 inp inn LNA_P LNA_N IB_LNA  hoyvec_lna
XPPF   0 LNA_P LNA_N IP IN QP QN VCM_VM  hoyvec_ppf

* load: VM core, output stage and mixer input
XVM    VDD_REST 0 IP IN QP QN SUMP SUMN [deck::pin_ports] IB_VM  hoyvec_vm
XOUT   VDD_REST 0 SUMP SUMN outp outn IB_OUT VCM_OUT  hoyvec_out
[deck::mixer_load outp outn]

* wiring of the top level
[wire_loads [concat $filter_nets $other_nets]]

[deck::pin_drivers 1]

[deck::control $experiments]

.end
"

deck::simulate $workdir front.sp

# ---------------------------------------------------------------------------
# Back-end block run
# ---------------------------------------------------------------------------

# the gate drive of the transient: what the front end gives at the large level
set front_ac [read_plots front_ac.raw [llength $loads]]
if {[catch {
    set index [lsearch -exact $loads {15 0}]
    set plot [lindex $front_ac $index]
    set gate_large [expr {$emf_large * [complex::magnitude [complex::divide \
        [phasor $plot IP IN] [phasor $plot emf]]]}]
    set gate_small [expr {$gate_large * $emf_small / $emf_large}]
} message]} {
    fail $message
}

set experiments {}
foreach configuration {{0 0} {15 15}} {
    lappend experiments {*}[deck::code_alters {*}$configuration $vdd] "op" \
        "write back_op.raw i(VDDB) i(VDDV) i(VDDO) v(outp) v(outn)"
}
foreach run $vga_runs {
    lassign $run code_i code_q path
    set drive_i [expr {$path eq "i" ? 0.5 : 0}]
    set drive_q [expr {$path eq "q" ? 0.5 : 0}]
    lappend experiments {*}[deck::code_alters $code_i $code_q $vdd] \
        "alter @VGIP\[acmag\] = $drive_i" "alter @VGIN\[acmag\] = $drive_i" \
        "alter @VGQP\[acmag\] = $drive_q" "alter @VGQN\[acmag\] = $drive_q" \
        "ac lin 1 $carrier $carrier" \
        "write back_ac.raw v(IP) v(IN) v(QP) v(QN) v(SUMP) v(SUMN) v(outp) v(outn)"
}
lappend experiments \
    "alter @VGIP\[acmag\] = 0" "alter @VGIN\[acmag\] = 0" \
    "alter @VGQP\[acmag\] = 0" "alter @VGQN\[acmag\] = 0" \
    "alter @IINJP\[acmag\] = 1" "alter @IINJN\[acmag\] = 1" \
    {*}[deck::code_alters 15 0 $vdd] "ac lin 1 $carrier $carrier" \
    "write back_port.raw v(outp) v(outn) i(VAMPP) i(VAMPN)" \
    "alter @IINJP\[acmag\] = 0" "alter @IINJN\[acmag\] = 0" \
    "tran $tran_step [expr {2 * $slot}]" \
    "write back_tran.raw v(IP) v(IN) v(SUMP) v(SUMN) v(outp) v(outn)"

write_text [file join $workdir back.sp] "hoyvec_vm and hoyvec_out block run, driven at the VGA gates

.include $header
.include $netlist

VDDB   VDD_BIAS 0  $vdd
VDDV   VDD_VM   0  $vdd
VDDO   VDD_OUT  0  $vdd

VDDL   VDD_LNA  0  $vdd

XBIAS  VDD_BIAS 0 IB_LNA IB_VM IB_OUT VCM_VM VCM_OUT  hoyvec_bias

* the LNA, at rest on its source, only loads the bias block here
RSP    RFIN_P 0  50  noisy=0
RSN    RFIN_N 0  50  noisy=0
XLNA   VDD_LNA 0 RFIN_P RFIN_N LNA_P LNA_N IB_LNA  hoyvec_lna

* Gates sit at VCM_VM. Each carries an ac source in series with a stepped
* tone, which only the I gates get.
[envelope envelope [expr {$gate_small / 2}] [expr {$gate_large / 2}] $slot]
BGIP   IP_TONE VCM_VM  V =  v(envelope) * sin(2 * pi * $carrier * time)
BGIN   IN_TONE VCM_VM  V = -v(envelope) * sin(2 * pi * $carrier * time)
VGIP   IP  IP_TONE  dc 0 ac 0
VGIN   IN  IN_TONE  dc 0 ac 0 180
VGQP   QP  VCM_VM   dc 0 ac 0
VGQN   QN  VCM_VM   dc 0 ac 0 180

XVM    VDD_VM 0 IP IN QP QN SUMP SUMN [deck::pin_ports] IB_VM  hoyvec_vm
XOUT   VDD_OUT 0 SUMP SUMN outp outn IB_OUT VCM_OUT  hoyvec_out

* mixer input behind ammeters, and a current injection for the output port
VAMPP  outp  loadp  0
VAMPN  outn  loadn  0
[deck::mixer_load loadp loadn]
IINJP  0  outp  dc 0 ac 0
IINJN  0  outn  dc 0 ac 0 180

* wiring of the top level
[wire_loads $other_nets]

[deck::pin_drivers 1]

[deck::control $experiments]

.end
"

deck::simulate $workdir back.sp

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

set parameters [dict create f0 $carrier]
set notes {}
if {[catch {
    # input and LNA, with the lightest load
    set plot [lindex $front_ac [lsearch -exact $loads {0 0}]]
    set input [phasor $plot inp inn]
    set current_p [complex::multiply {0.02 0} [complex::subtract [phasor $plot srcp] [phasor $plot inp]]]
    set current_n [complex::multiply {0.02 0} [complex::subtract [phasor $plot srcn] [phasor $plot inn]]]
    set current [complex::multiply {0.5 0} [complex::subtract $current_p $current_n]]
    lassign [model::admittance [complex::divide $current $input] $carrier] in_g in_c
    set lna [complex::divide [phasor $plot LNA_P LNA_N] $input]
    dict set parameters in_g $in_g
    dict set parameters in_c $in_c
    dict set parameters lna_re [lindex $lna 0]
    dict set parameters lna_im [lindex $lna 1]

    # filter against the ideal LNA output, Q against j times it
    set points_i {}
    set points_q {}
    foreach load $loads plot $front_ac {
        set ideal [complex::multiply $lna [phasor $plot inp inn]]
        lappend points_i [list {*}$load [complex::divide [phasor $plot IP IN] $ideal]]
        lappend points_q [list {*}$load [complex::divide [phasor $plot QP QN] \
            [complex::multiply {0 1} $ideal]]]
    }
    foreach path {i q} points [list $points_i $points_q] {
        set fit [model::filter_load $points]
        lassign [dict get $fit p0] re im
        dict set parameters ppf_${path}_re $re
        dict set parameters ppf_${path}_im $im
        foreach side {i q} {
            lassign [dict get $fit load_$side] re im
            dict set parameters load_${path}${side}_re $re
            dict set parameters load_${path}${side}_im $im
        }
        set residual(filter_$path) [dict get $fit residual]
    }

    # VGA bits and summing-node load
    set back_ac [read_plots back_ac.raw [llength $vga_runs]]
    set points {}
    set output_gains {}
    foreach run $vga_runs plot $back_ac {
        lassign $run code_i code_q path
        set gate [expr {$path eq "i" ? [phasor $plot IP IN] : [phasor $plot QP QN]}]
        set sum [phasor $plot SUMP SUMN]
        lappend points [list $code_i $code_q $path $gate $sum]
        lappend output_gains [complex::divide [phasor $plot outp outn] $sum]
    }
    set fit [model::vga $points]
    foreach path {i q} {
        foreach bit {0 1 2 3} value [dict get $fit bits_$path] {
            dict set parameters vga_${path}${bit}_re [lindex $value 0]
            dict set parameters vga_${path}${bit}_im [lindex $value 1]
        }
    }
    dict set parameters sum_load_re [lindex [dict get $fit sum_load] 0]
    dict set parameters sum_load_im [lindex [dict get $fit sum_load] 1]
    set residual(vga) [dict get $fit residual]

    # output stage, Norton form; its gain does not move with code
    set output_gain [lindex $output_gains 0]
    set spread 0.0
    foreach gain $output_gains {
        set spread [expr {max($spread, [complex::magnitude [complex::subtract $gain $output_gain]]
            / [complex::magnitude $output_gain])}]
    }
    set residual(output) $spread
    set plot [lindex [read_plots back_port.raw 1] 0]
    set voltage [phasor $plot outp outn]
    set load [complex::multiply {0.5 0} \
        [complex::subtract [phasor $plot i(vampp)] [phasor $plot i(vampn)]]]
    set stage [model::output $output_gain [complex::divide {1 0} $voltage] \
        [complex::divide $load $voltage] $out_rcm $carrier]
    dict set parameters out_gm_re [lindex [dict get $stage gm] 0]
    dict set parameters out_gm_im [lindex [dict get $stage gm] 1]
    dict set parameters out_g [dict get $stage g]
    dict set parameters out_c [dict get $stage c]
    dict set parameters out_rcm $out_rcm

    # supply, from both runs' operating points
    set front_op [lindex [read_plots front_op.raw 1] 0]
    lassign [read_plots back_op.raw 2] idle full
    set fixed [expr {-[lindex [raw::vector $front_op i(vddb)] 0] - [lindex [raw::vector $front_op i(vddl)] 0]
        - [lindex [raw::vector $idle i(vddv)] 0] - [lindex [raw::vector $idle i(vddo)] 0]}]
    set per_slice [expr {([lindex [raw::vector $idle i(vddv)] 0] - [lindex [raw::vector $full i(vddv)] 0]) / 30.0}]
    dict set parameters idd_fixed $fixed
    dict set parameters idd_slice $per_slice
    dict set parameters out_vcm [expr {([lindex [raw::vector $idle outp] 0] + [lindex [raw::vector $idle outn] 0]) / 2}]

    # compression of each block at its own input, large level against small
    lassign [level_windows] small_from small_to large_from large_to
    set plot [lindex [read_plots front_tran.raw 1] 0]
    foreach {from to} [list $small_from $small_to $large_from $large_to] {
        set in [amplitude $plot inp inn $carrier $from $to]
        set out [amplitude $plot LNA_P LNA_N $carrier $from $to]
        lappend lna_levels $in [expr {$out / $in}]
    }
    lassign $lna_levels - small_gain amplitude large_gain
    dict set parameters lna_u1db [model::compression_amplitude $amplitude [expr {$large_gain / $small_gain}]]

    set plot [lindex [read_plots back_tran.raw 1] 0]
    foreach {from to} [list $small_from $small_to $large_from $large_to] {
        set gate [amplitude $plot IP IN $carrier $from $to]
        set sum [amplitude $plot SUMP SUMN $carrier $from $to]
        set out [amplitude $plot outp outn $carrier $from $to]
        lappend vga_levels $gate [expr {$sum / $gate}]
        lappend out_levels $sum [expr {$out / $sum}]
    }
    lassign $vga_levels - small_gain amplitude large_gain
    dict set parameters vga_u1db [model::compression_amplitude $amplitude [expr {$large_gain / $small_gain}]]
    lassign $out_levels - small_gain amplitude large_gain
    dict set parameters out_u1db [model::compression_amplitude $amplitude [expr {$large_gain / $small_gain}]]

    set card [model::card hoyvec_fit $parameters]
} message]} {
    fail $message
}
write_text [file join $workdir hoyvec_fit.mod] "* hoyvec_fit.mod    model parameters fitted by benches/model.tcl
$card
"

# ---------------------------------------------------------------------------
# Model and chain in the sixteen states and the off-table pairs
# ---------------------------------------------------------------------------

# {name code_i code_q}, with state 0 at max gain first as the phase
# reference. An m in a pair's name marks a negative code.
set settings {}
foreach level {max min} codes [list $states $min_gain] {
    foreach state $codes index {0 1 2 3 4 5 6 7} {
        lappend settings [list s${index}_$level {*}$state]
    }
}
foreach pair $pairs {
    lassign $pair code_i code_q
    lappend settings [list [string map {- m} i${code_i}_q$code_q] $code_i $code_q]
}
set groups [list \
    [list max       [llength $states]] \
    [list min       [llength $min_gain]] \
    [list off_table [llength $pairs]]]

set experiments {}
foreach setting $settings {
    lappend experiments {*}[deck::code_alters {*}[lrange $setting 1 2] $vdd] "ac lin 1 $carrier $carrier" \
        "write states.raw v(emf) v(outp) v(outn)"
}
set control [deck::control $experiments]

# The model's own compression, in states 0 and 1, at the levels of the
# compression bench: -40 to -6 dBm available, five cycles a level. Levels
# change over one cycle, because the model's quadrature is a derivative.
set levels {-40 -26 -22 -19 -16 -13 -10 -6}
set level_slot [expr {5 * $period}]
set points {}
for {set index 0} {$index < [llength $levels]} {incr index} {
    set amplitude [expr {sqrt(8 * 100 * 1e-3 * pow(10, [lindex $levels $index] / 10.0))}]
    lappend points [expr {$index * $level_slot + 0.5 * $period}] $amplitude \
        [expr {($index + 1) * $level_slot - 0.5 * $period}] $amplitude
}
set model_experiments $experiments
foreach state {{15 0} {11 11}} {
    lappend model_experiments {*}[deck::code_alters {*}$state $vdd] \
        "tran 2p [expr {[llength $levels] * $level_slot}]" "write compression.raw v(emf) v(outp) v(outn)"
}
set model_control [deck::control $model_experiments]

set source "VENV   envelope 0  PWL($points)
BEMF   tone 0  V = v(envelope) * sin(2 * pi * $carrier * time)
[deck::source tone {dc 0 ac 1}]"

file mkdir [file join $workdir chain] [file join $workdir model]
write_text [file join $workdir chain chain.sp] "hoyvec chain in the sixteen states and the off-table pairs

.include $header
.include $netlist
.include $top

VDD    VDD  0  $vdd
$source
XDUT   VDD 0 inp inn outp outn [deck::pin_ports]  hoyvec
[deck::mixer_load outp outn]
[deck::pin_drivers 0]
$control

.end
"

write_text [file join $workdir model model.sp] "hoyvec model in the sixteen states and the off-table pairs

.include $header
.include [file join $workdir hoyvec_fit.mod]

VDD    VDD  0  $vdd
$source
NDUT   VDD 0 inp inn outp outn [deck::pin_ports]  hoyvec_fit
[deck::mixer_load outp outn]
[deck::pin_drivers 0]
$model_control

.end
"

foreach run {chain model} {
    deck::simulate [file join $workdir $run] $run.sp
    set plots($run) [read_plots [file join $run states.raw] [llength $settings]]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

if {[catch {
    foreach run {chain model} {
        set phases($run) {}
        set gains($run) {}
        foreach plot $plots($run) {
            set gain [complex::divide [phasor $plot outp outn] [phasor $plot emf]]
            lappend phases($run) [complex::degrees $gain]
            lappend gains($run) [figures::db [expr {2 * [complex::magnitude $gain]}]]
        }
    }
    set phase_errors [model::phase_errors $phases(model) $phases(chain)]
    set agreement [figures::worst max $phase_errors]
    set phase_worst [model::group_worst $phase_errors $groups]
    set gain_errors [lmap a $gains(model) b $gains(chain) {expr {abs($a - $b)}}]
    set gain_agreement [figures::worst max $gain_errors]
    set gain_worst [model::group_worst $gain_errors $groups]

    set compression [read_plots [file join model compression.raw] 2]
    set points_1db {}
    foreach plot $compression {
        set transient [bench::transient_of compression.raw $plot]
        set powers {}
        set gains_1db {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            set begin [expr {$index * $level_slot}]
            set fit [bench::gain_phase $transient $carrier [expr {$begin + $period}] \
                [expr {$begin + $level_slot - $period}]]
            lappend powers [figures::dbm [dict get $fit emf]]
            lappend gains_1db [dict get $fit gain]
        }
        lappend points_1db [figures::p1db $powers $gains_1db]
    }
    set model_ip1db [figures::worst min $points_1db]
} message]} {
    fail $message
}

for {set index 0} {$index < [llength $settings]} {incr index} {
    set name [lindex $settings $index 0]
    foreach run {chain model} {
        set relative [figures::wrap [expr {[lindex $phases($run) $index] - [lindex $phases($run) 0]}]]
        puts [format "%s_%s_phase_deg = %.3f" $run $name $relative]
        puts [format "%s_%s_gain_db = %.3f" $run $name [lindex $gains($run) $index]]
    }
}
puts [format "fit_residual_filter_i = %.2e" $residual(filter_i)]
puts [format "fit_residual_filter_q = %.2e" $residual(filter_q)]
puts [format "fit_residual_vga = %.2e" $residual(vga)]
puts [format "fit_spread_output = %.2e" $residual(output)]
puts [format "gain_agreement_db = %.3f" $gain_agreement]
foreach group [dict keys $gain_worst] {
    puts [format "gain_agreement_%s_db = %.3f" $group [dict get $gain_worst $group]]
}
puts [format "model_ip1db_dbm = %.2f" $model_ip1db]
puts [format "phase_agreement_deg = %.3f" $agreement]
foreach group [dict keys $phase_worst] {
    puts [format "phase_agreement_%s_deg = %.3f" $group [dict get $phase_worst $group]]
}
