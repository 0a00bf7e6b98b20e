# ---------------------------------------------------------------------------
# model_fit.test    behavioural model fit on synthetic block data
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $measure_folder model.tcl]

# ---------------------------------------------------------------------------
# Synthetic blocks
# ---------------------------------------------------------------------------

# filter of each path and its pull per conducting slice
set ppf_i    {0.62 0.21}
set load_ii  {1.1e-2 0.4e-2}
set load_iq  {0.6e-2 -0.2e-2}
set ppf_q    {0.58 0.25}
set load_qi  {0.5e-2 0.1e-2}
set load_qq  {1.2e-2 0.3e-2}

# VGA bit gains, summing-node pull and gate drive
set bits_i   {{0.071 0.004} {0.142 0.010} {0.290 0.020} {0.580 0.050}}
set bits_q   {{0.069 0.006} {0.139 0.012} {0.283 0.022} {0.565 0.041}}
set sum_load {1.1e-3 0.3e-3}
set drive    {0.48 -0.09}

set filter_codes {{0 0} {15 0} {0 15} {11 11} {15 15} {-4 8} {8 -4}}
set vga_runs {
    {1 0 i} {2 0 i} {4 0 i} {8 0 i} {15 0 i} {11 0 i} {-15 0 i} {11 11 i} {15 15 i}
    {0 1 q} {0 2 q} {0 4 q} {0 8 q} {0 15 q} {0 11 q} {0 -15 q} {11 11 q} {15 15 q}
}

proc scale {factor value} {
    complex::multiply [list $factor 0] $value
}

proc flat {args} {
    set values {}
    foreach item $args {
        lappend values {*}[expr {[string is double -strict $item] ? [list $item] : [flat {*}$item]}]
    }
    return $values
}

proc filter_ratio {p0 load_i load_q code_i code_q} {
    set pull [complex::add [scale [expr {abs($code_i)}] $load_i] [scale [expr {abs($code_q)}] $load_q]]
    complex::divide $p0 [complex::add {1 0} $pull]
}

proc filter_points {} {
    lmap code $::filter_codes {
        list {*}$code [filter_ratio $::ppf_i $::load_ii $::load_iq {*}$code]
    }
}

# summing-node voltage from one path's gate
proc vga_sum {code_i code_q path gate} {
    set code [expr {$path eq "i" ? $code_i : $code_q}]
    set weight {0 0}
    foreach bit {0 1 2 3} value [set ::bits_$path] {
        if {(abs($code) >> $bit) & 1} {
            set weight [complex::add $weight $value]
        }
    }
    set signed [scale [expr {$code < 0 ? -1 : 1}] [complex::multiply $weight $gate]]
    set slices [expr {abs($code_i) + abs($code_q)}]
    complex::divide $signed [complex::add {1 0} [scale $slices $::sum_load]]
}

proc vga_points {} {
    lmap run $::vga_runs {
        lassign $run code_i code_q path
        list $code_i $code_q $path $::drive [vga_sum $code_i $code_q $path $::drive]
    }
}

# ---------------------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------------------

# x = 2 - j, y = 0.5 + 3j
test model_fit-1.1 {an exact complex system comes back with no residual} -body {
    flat [model::least_squares {{{1 0} {0 1}} {{2 -1} {1 0}} {{0 3} {-1 2}}} {{-1 -0.5} {3.5 -1} {-3.5 4}}]
} -match within -result {{2 -1 0.5 3 0} 1e-12}

test model_fit-1.2 {opposite targets for one unknown leave a full residual} -body {
    flat [model::least_squares {{{1 0}} {{1 0}}} {{1 0} {-1 0}}]
} -match within -result {{0 0 1} 1e-12}

test model_fit-1.3 {fewer points than unknowns fail} -body {
    model::least_squares {{{1 0} {0 1}}} {{1 0}}
} -returnCodes error -match glob -result {1 points cannot fit 2 complex unknowns}

# ---------------------------------------------------------------------------
# Filter load
# ---------------------------------------------------------------------------

test model_fit-2.1 {filter and loads come back from their own response} -body {
    set fit [model::filter_load [filter_points]]
    flat [dict get $fit p0] [dict get $fit load_i] [dict get $fit load_q] [dict get $fit residual]
} -match within -result {{0.62 0.21 0.011 0.004 0.006 -0.002 0} 1e-9}

# A clean fit leaves rounding only, so a residual above 0.3 marks the fault.
test model_fit-2.2 {one ratio with its sign flipped leaves a large residual} -body {
    set points [filter_points]
    lset points 3 2 [scale -1 [lindex $points 3 2]]
    expr {[dict get [model::filter_load $points] residual] > 0.3}
} -result 1

test model_fit-2.3 {doubled ratios double the filter and keep the loads} -body {
    set points [lmap point [filter_points] {lset point 2 [scale 2 [lindex $point 2]]}]
    set fit [model::filter_load $points]
    flat [dict get $fit p0] [dict get $fit load_i] [dict get $fit load_q]
} -match within -result {{1.24 0.42 0.011 0.004 0.006 -0.002} 1e-9}

test model_fit-2.4 {two points cannot fit three unknowns} -body {
    model::filter_load [lrange [filter_points] 0 1]
} -returnCodes error -match glob -result {2 points cannot fit 3 complex unknowns}

test model_fit-2.5 {a ratio that is not a number fails} -body {
    model::filter_load [list {*}[filter_points] {15 0 {0.6 x}}]
} -returnCodes error -match glob -result {filter point ratio is not a complex number*}

test model_fit-2.6 {a code above 15 fails} -body {
    model::filter_load [list {*}[filter_points] {16 0 {0.6 0}}]
} -returnCodes error -match glob -result {filter point code_i is not a code from -15 to 15*}

# ---------------------------------------------------------------------------
# VGA bits and shared load
# ---------------------------------------------------------------------------

test model_fit-3.1 {bit gains and summing-node load come back} -body {
    set fit [model::vga [vga_points]]
    flat [dict get $fit bits_i] [dict get $fit bits_q] [dict get $fit sum_load] [dict get $fit residual]
} -match within -result {{0.071 0.004 0.142 0.010 0.290 0.020 0.580 0.050
    0.069 0.006 0.139 0.012 0.283 0.022 0.565 0.041 1.1e-3 0.3e-3 0} 1e-9}

test model_fit-3.2 {a negative code made with the plus sign leaves a large residual} -body {
    set points [vga_points]
    set index [lsearch -exact $vga_runs {-15 0 i}]
    lset points $index 4 [scale -1 [lindex $points $index 4]]
    expr {[dict get [model::vga $points] residual] > 0.3}
} -result 1

test model_fit-3.3 {a drive recorded at twice its value halves the bit gains} -body {
    set points [lmap point [vga_points] {lset point 3 [scale 2 [lindex $point 3]]}]
    set fit [model::vga $points]
    flat [lindex [dict get $fit bits_i] 3] [lindex [dict get $fit bits_q] 0] [dict get $fit sum_load]
} -match within -result {{0.29 0.025 0.0345 0.003 1.1e-3 0.3e-3} 1e-9}

test model_fit-3.4 {a path other than i or q fails} -body {
    model::vga [list {*}[vga_points] [list 15 0 x $drive {0.1 0}]]
} -returnCodes error -match glob -result {VGA point path "x" is neither i nor q}

test model_fit-3.5 {a code below -15 fails} -body {
    model::vga [list {*}[vga_points] [list 0 -16 q $drive {0.1 0}]]
} -returnCodes error -match glob -result {VGA point code_q is not a code from -15 to 15*}

test model_fit-3.6 {a drive that is not a number fails} -body {
    model::vga [list {*}[vga_points] {15 0 i {0.5 -} {0.1 0}}]
} -returnCodes error -match glob -result {VGA point drive is not a complex number*}

# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

# The cubic with k = 1.2 loses 1 dB at 0.347609 V.
proc cubic_ratio {k amplitude} {
    expr {1 - 0.75 * $k * $amplitude ** 2}
}

test model_fit-4.1 {1 dB point of a known cubic from two read levels} -body {
    lmap amplitude {0.05 0.2} {model::compression_amplitude $amplitude [cubic_ratio 1.2 $amplitude]}
} -match within -result {{0.347609 0.347609} 1e-6}

test model_fit-4.2 {an amplitude read at twice its value doubles the 1 dB point} -body {
    model::compression_amplitude 0.4 [cubic_ratio 1.2 0.2]
} -match within -result {0.695219 1e-6}

test model_fit-4.3 {no compression leaves the block linear} -body {
    list [model::compression_amplitude 0.2 1] [model::compression_amplitude 0.2 1.03]
} -result {1e3 1e3}

test model_fit-4.4 {a zero amplitude fails} -body {
    model::compression_amplitude 0 0.9
} -returnCodes error -match glob -result {compression amplitude must be a positive number*}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

test model_fit-5.1 {conductance and capacitance at the carrier} -body {
    lassign [model::admittance [list 0.012 [expr {2 * $pi * 2.44e9 * 85e-15}]] 2.44e9] g c
    list $g [expr {$c * 1e15}]
} -match within -result {{0.012 85} 1e-9}

# gm 12 - 2j mS, 0.4 mS and 80 fF, loaded by 1 kohm and 150 fF
test model_fit-5.2 {Norton stage from its loaded gain} -body {
    set w [expr {2 * $pi * 2.44e9}]
    set load [list 1e-3 [expr {$w * 150e-15}]]
    set total [complex::add $load [list [expr {0.4e-3 + 1 / 20e3}] [expr {$w * 80e-15}]]]
    set gain [complex::divide {12e-3 -2e-3} $total]
    set stage [model::output $gain $total $load 10e3 2.44e9]
    flat [dict get $stage gm] [list [dict get $stage g] [expr {[dict get $stage c] * 1e15}]]
} -match within -result {{0.012 -0.002 0.0004 80} 1e-9}

# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

set transistor {12 57 102 147 192 237 282 327}

proc turned {phases errors} {
    lmap phase $phases error $errors {expr {$phase + $error}}
}

test model_fit-6.1 {a common offset does not count} -body {
    model::agreement [turned $transistor {30 30 30 30 30 30 30 30}] $transistor
} -match within -result {0 1e-9}

test model_fit-6.2 {the largest difference is found in either order} -body {
    list [model::agreement [turned $transistor {0 2 0 0 0 0 1 -5}] $transistor] \
        [model::agreement [turned $transistor {0 -5 1 0 0 0 0 2}] $transistor]
} -match within -result {{5 5} 1e-9}

test model_fit-6.3 {differences across the wrap stay small} -body {
    list [model::agreement {179 -136 -91 -46 -1 44 89 134} {-179 -134 -89 -44 1 46 91 136}] \
        [model::agreement {0 45 90 135 -178 225 270 315} $transistor]
} -match within -result {{0 2} 1e-9}

# State phases from the signed codes, then with the Q sign turned.
test model_fit-6.4 {Q states turned by 180 deg read near 180} -body {
    set states {{15 0} {11 11} {0 15} {-11 11} {-15 0} {-11 -11} {0 -15} {11 -11}}
    set right [lmap state $states {complex::degrees $state}]
    set wrong [lmap state $states {complex::degrees [list [lindex $state 0] [expr {-[lindex $state 1]}]]}]
    model::agreement [turned $wrong {0.5 -1 0 2 0 0 0.5 0}] $right
} -match within -result {180 1}

test model_fit-6.5 {a model with seven states fails} -body {
    model::agreement {0 45 90 135 180 225 270} $transistor
} -returnCodes error -match glob -result {7 phase states where 8 are needed}

# sixteen states and four off-table pairs, in the order of the model bench
set settings {
    0 45 90 135 180 225 270 315
    4 49 93 139 184 229 273 319
    21 69 128 157
}

# A reference turned 3 deg in the model alone turns every other setting.
test model_fit-6.6 {each setting's error against the first} -body {
    set model [turned $settings {3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3}]
    set model [turned $model {3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}]
    lset model 9 [expr {[lindex $model 9] - 1.5}]
    lset model 18 [expr {[lindex $model 18] + 0.75}]
    model::phase_errors $model $settings
} -match within -result {{0 3 3 3 3 3 3 3 3 4.5 3 3 3 3 3 3 3 3 2.25 3} 1e-9}

test model_fit-6.7 {the largest of twenty settings is found in either order} -body {
    set late  {0 0.2 0 0 0 0 0 -0.1 0 0 0 0 0 0 0 0 0 -2.5 0 1.25}
    set early {0 -2.5 0 0 0 0 0 1.25 0 0 0 0 0 0 0 0 0 0.2 0 -0.1}
    list [model::agreement [turned $settings $late] $settings] \
        [model::agreement [turned $settings $early] $settings] \
        [model::agreement $settings [turned $settings $late]]
} -match within -result {{2.5 2.5 2.5} 1e-9}

test model_fit-6.8 {an off-table setting across the wrap stays small} -body {
    model::phase_errors {10 -172 -168} {10 179 -171}
} -match within -result {{0 9 3} 1e-9}

test model_fit-6.9 {a single setting fails} -body {
    model::phase_errors {12} {12}
} -returnCodes error -match glob -result {1 phase states leave nothing to compare}

test model_fit-6.10 {a garbled phase fails} -body {
    model::phase_errors {0 45 9O} {0 45 90}
} -returnCodes error -match glob -result {phase is not a finite number: "9O"}

test model_fit-6.11 {a phase of nan fails} -body {
    model::phase_errors {0 45 90} {0 nan 90}
} -returnCodes error -match glob -result {phase is not a finite number: "nan"}

# ---------------------------------------------------------------------------
# Worst of each group
# ---------------------------------------------------------------------------

set groups {{max 3} {min 2} {off_table 3}}

test model_fit-6.12 {largest of each group} -body {
    model::group_worst {0.1 0.45 0.2 0.3 0.05 0.25 1.2 0.6} $groups
} -match glob -result {max 0.45 min 0.3 off_table 1.2}

test model_fit-6.13 {each group's largest is found in either order} -body {
    list [model::group_worst {0.1 0.45 0.2 0.3 0.05 0.25 1.2 0.6} $groups] \
        [model::group_worst {0.2 0.45 0.1 0.05 0.3 0.6 1.2 0.25} $groups]
} -result {{max 0.45 min 0.3 off_table 1.2} {max 0.45 min 0.3 off_table 1.2}}

test model_fit-6.14 {values left out of every group fail} -body {
    model::group_worst {0.1 0.45 0.2 0.3 0.05 0.25 1.2 0.6 0.7} $groups
} -returnCodes error -result {groups hold 8 of the 9 values}

test model_fit-6.15 {groups longer than the values fail} -body {
    model::group_worst {0.1 0.45 0.2 0.3 0.05 0.25 1.2} $groups
} -returnCodes error -result {groups hold more than the 7 values}

test model_fit-6.16 {an empty group fails} -body {
    model::group_worst {0.1 0.45} {{max 2} {min 0}}
} -returnCodes error -result {group "min 0" needs a name and a count of one or more}

test model_fit-6.17 {a garbled value fails} -body {
    model::group_worst {0.1 0.45 0.2 0.3 - 0.25 1.2 0.6} $groups
} -returnCodes error -result {value of group min is not a finite number: "-"}

# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

test model_fit-7.1 {card lines in order} -body {
    model::card hoyvec_fit {f0 2.44e9 lna_im -1.5}
} -result ".model hoyvec_fit hoyvec_model\n+ f0           = 2.440000e+09\n+ lna_im       = -1.500000e+00"

test model_fit-7.2 {a parameter that is not a number fails} -body {
    model::card hoyvec_fit {f0 2.44e9 out_g {}}
} -returnCodes error -match glob -result {model parameter out_g is not a finite number*}

test model_fit-7.3 {an infinite parameter fails} -body {
    model::card hoyvec_fit {f0 2.44e9 vga_u1db Inf}
} -returnCodes error -match glob -result {model parameter vga_u1db is not a finite number*}

# ---------------------------------------------------------------------------
# Compiled model
# ---------------------------------------------------------------------------

set osdi   [file join [file dirname $tests_folder] build model hoyvec.osdi]
set work   [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hoyvec_model_fit_[pid]]
set vdd    1.8
set lna    {3.2 -1.1}
set out_gm {12e-3 -2e-3}
set codes  {{15 0} {-11 11} {0 -15} {7 -3}}
set pins   {I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B}

set parameters [dict create f0 2.44e9 out_g 0.4e-3 out_c 80e-15 out_rcm 10e3]
foreach name {lna ppf_i load_ii load_iq ppf_q load_qi load_qq sum_load out_gm} {
    dict set parameters ${name}_re [lindex [set $name] 0]
    dict set parameters ${name}_im [lindex [set $name] 1]
}
foreach path {i q} {
    foreach bit {0 1 2 3} value [set bits_$path] {
        dict set parameters vga_$path${bit}_re [lindex $value 0]
        dict set parameters vga_$path${bit}_im [lindex $value 1]
    }
}

# levels in the order of $pins, with the plus sign on code 0
proc code_alters {code_i code_q} {
    set levels {}
    foreach code [list $code_i $code_q] {
        lappend levels {*}[lmap bit {0 1 2 3} {expr {(abs($code) >> $bit) & 1}}] [expr {$code >= 0}] [expr {$code < 0}]
    }
    join [lmap pin $::pins level $levels {format "alter V%s dc = %s" $pin [expr {$level * $::vdd}]}] \n
}

# differential output for a unit input, 1 kohm and 150 fF across the output
proc expected_output {code_i code_q} {
    set w [expr {2 * $::pi * 2.44e9}]
    set gate_i [complex::multiply [filter_ratio $::ppf_i $::load_ii $::load_iq $code_i $code_q] $::lna]
    set gate_q [complex::multiply [filter_ratio $::ppf_q $::load_qi $::load_qq $code_i $code_q] \
        [complex::multiply {0 1} $::lna]]
    set sum [complex::add [vga_sum $code_i $code_q i $gate_i] [vga_sum $code_i $code_q q $gate_q]]
    set total [list [expr {0.4e-3 + 1 / 20e3 + 1e-3}] [expr {$w * (80e-15 + 150e-15)}]]
    complex::divide [complex::multiply $::out_gm $sum] $total
}

set experiments {}
foreach code $codes index {0 1 2 3} {
    lappend experiments [code_alters {*}$code] "ac lin 1 2.44e9 2.44e9" \
        "let out = v(outp) - v(outn)" "wrdata out$index.txt out"
}

file mkdir $work
set channel [open [file join $work model.sp] w]
puts $channel "hoyvec_model at the carrier against its equations

[model::card hoyvec_test $parameters]

VDD    VDD  0  $vdd
VINP   inp  0  dc 0 ac 0.5
VINN   inn  0  dc 0 ac 0.5 180
NDUT   VDD 0 inp inn outp outn $pins  hoyvec_test
RLOAD  outp outn  1k
CLOAD  outp outn  150f
[join [lmap pin $pins {format "V%-8s %-8s 0  0" $pin $pin}] \n]

.control
pre_osdi $osdi
[join $experiments \n]
quit
.endc

.end"
close $channel
set channel [open [file join $work .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel

# Relative error of each code's output, which is rounding only (about 1e-9).
test model_fit-8.1 {compiled model output against its equations} -body {
    if {![file exists $osdi]} {
        error "$osdi is missing, run make model"
    }
    exec sh -c "cd '$work' && ngspice -b model.sp > model.log 2>&1"
    lmap code $codes index {0 1 2 3} {
        set channel [open [file join $work out$index.txt]]
        set simulated [lrange [string trim [read $channel]] 1 2]
        close $channel
        set expected [expected_output {*}$code]
        expr {[complex::magnitude [complex::subtract $simulated $expected]] / [complex::magnitude $expected]}
    }
} -match within -result {{0 0 0 0} 1e-6}

file delete -force $work
cleanupTests
