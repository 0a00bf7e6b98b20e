# ---------------------------------------------------------------------------
# stability.tcl    LNA and bias loop gains by Tian's method
# ---------------------------------------------------------------------------

# The LNA loops are broken where each feedback resistor meets its gate node
# (GP, GN), and the bias block's current loop where the gate of XMS meets the
# error amplifier's output PO. measure/tian.tcl turns the two injections at
# each break into T. The LNA's resistors and amplifier devices and the
# bias's XMS are found by what they connect, because an extracted block
# numbers its devices afresh.

source [file join [file dirname [file normalize [info script]]] .. measure tian.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]
namespace import recording::fail

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set workdir $::env(SIGNOFF_DIR)
set vdd     $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd]} {
    fail "SIGNOFF_VDD is not a number: $vdd"
}
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# ---------------------------------------------------------------------------
# Probed copy of the cells
# ---------------------------------------------------------------------------

proc read_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    # join continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Rename one pin of each probed instance to its break node and bring both
# sides of every break out as ports of the cell, renamed to CELL_tian. A
# probe is {instance positions node break_node}, where positions are the
# pins that may hold the node.
proc probe_cell {lines cell probes} {
    set ports {}
    foreach probe $probes {
        lassign $probe instance positions node break_node
        lappend ports $break_node $node
    }

    set output {}
    set inside 0
    set seen 0
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
            incr seen
            foreach {break_node node} $ports {
                if {[lsearch -exact -nocase $words $break_node] >= 0} {
                    fail "$cell already has a port named $break_node"
                }
            }
            lset words 1 ${cell}_tian
            lappend words {*}$ports
            lappend output [join $words " "]
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            lappend output ".ends ${cell}_tian"
            continue
        }
        if {$inside && ![string match {\**} $first]} {
            foreach probe $probes {
                lassign $probe instance positions node break_node
                if {[lsearch -exact -nocase $words $break_node] >= 0} {
                    fail "$cell already uses a node named $break_node"
                }
                if {$first ne $instance} {
                    continue
                }
                set position {}
                foreach candidate $positions {
                    if {[string equal -nocase [lindex $words $candidate] $node]} {
                        set position $candidate
                        break
                    }
                }
                if {$position eq ""} {
                    fail "[lindex $words 0] of $cell does not reach $node"
                }
                lset words $position $break_node
                lappend found $instance
            }
        }
        lappend output [join $words " "]
    }

    if {$seen != 1} {
        fail "the netlist holds $seen subcircuits $cell, expected 1"
    }
    foreach probe $probes {
        set instance [lindex $probe 0]
        set count [llength [lsearch -all -exact $found $instance]]
        if {$count != 1} {
            fail "$cell holds $count instances [string toupper $instance], expected 1"
        }
    }
    return $output
}

# Copy the top level as hoyvec_tian, whose LNA and bias instances are the
# probed ones, so the filter, VM core, output stage, decoupling and wire loads
# stay those of the product. A cell is {name pins ports}.
proc probe_top {lines cells} {
    set extra {}
    foreach cell $cells {
        lappend extra {*}[lindex $cell 2]
    }

    set output {}
    set inside 0
    foreach cell $cells {
        set found([lindex $cell 0]) 0
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "hoyvec"} {
            set inside 1
            lset words 1 hoyvec_tian
            lappend words {*}$extra
            lappend output [join $words " "]
            continue
        }
        if {$inside && $first eq ".ends"} {
            lappend output ".ends hoyvec_tian"
            set inside 0
            continue
        }
        if {$inside} {
            if {[lsearch -nocase -regexp $words {^TIAN_}] >= 0} {
                fail "the top level already uses a node named TIAN_*"
            }
            foreach cell $cells {
                lassign $cell name pins ports
                if {[string tolower [lindex $words end]] eq $name} {
                    if {[llength $words] != $pins + 2} {
                        fail "$name instance [lindex $words 0] has [expr {[llength $words] - 2}] pins, expected $pins"
                    }
                    set words [linsert [lrange $words 0 end-1] end {*}$ports ${name}_tian]
                    incr found($name)
                }
            }
        }
        if {$inside} {
            lappend output [join $words " "]
        }
    }

    foreach cell $cells {
        set name [lindex $cell 0]
        if {$found($name) != 1} {
            fail "the top level holds $found($name) $name instances, expected 1"
        }
    }
    return $output
}

# Instances of a cell as {name nodes model}, lower case, parameters left out
proc instances {lines cell} {
    set result {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        set nodes [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        lappend result [list $first [lrange $nodes 0 end-1] [lindex $nodes end]]
    }
    return $result
}

# the one res_high_po of a cell between two nets
proc find_resistor {lines cell one other} {
    set ends [lsort [list [string tolower $one] [string tolower $other]]]
    set found {}
    foreach instance [instances $lines $cell] {
        lassign $instance name nodes model
        if {[string match sky130_fd_pr__res_high_po* $model] && [lsort [lrange $nodes 0 1]] eq $ends} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        fail "$cell holds [llength $found] res_high_po between $one and $other, expected 1"
    }
    return [lindex $found 0]
}

# the one MOS of a type (nfet, pfet) of a cell with its gate on a net and its
# drain or source on another, and its other end on a third net if one is
# given, as {name model}
proc find_mos {lines cell type gate channel {other ""}} {
    set gate [string tolower $gate]
    set channel [string tolower $channel]
    set other [string tolower $other]
    set found {}
    foreach instance [instances $lines $cell] {
        lassign $instance name nodes model
        set ends [list [lindex $nodes 0] [lindex $nodes 2]]
        set index [lsearch -exact $ends $channel]
        if {![string match sky130_fd_pr__${type}_* $model] || [lindex $nodes 1] ne $gate || $index < 0} {
            continue
        }
        if {$other ne "" && [lindex $ends [expr {1 - $index}]] ne $other} {
            continue
        }
        lappend found [list $name $model]
    }
    if {[llength $found] != 1} {
        set also [expr {$other eq "" ? "" : " and the other on $other"}]
        fail "$cell holds [llength $found] $type with its gate on $gate, a channel on $channel$also, expected 1"
    }
    return [lindex $found 0]
}

set top [file join build top hoyvec.spice]
if {![file readable $top]} {
    fail "cannot read $top"
}
set netlist_lines [read_lines $netlist]
set feedback_p [find_resistor $netlist_lines hoyvec_lna OUTP GP]
set feedback_n [find_resistor $netlist_lines hoyvec_lna OUTN GN]
set amplifiers [list \
    [find_mos $netlist_lines hoyvec_lna nfet GP OUTP] \
    [find_mos $netlist_lines hoyvec_lna pfet HP OUTP]]
set lines [probe_cell $netlist_lines hoyvec_lna [list \
    [list $feedback_p {1 2} GP BREAK_P] \
    [list $feedback_n {1 2} GN BREAK_N]]]
set output_device [lindex [find_mos $netlist_lines hoyvec_bias pfet PO VS VDD] 0]
set lines [probe_cell $lines hoyvec_bias [list \
    [list $output_device {2} PO GATE_S]]]
set cells [concat $lines [list ""] [probe_top [read_lines $top] {
    {hoyvec_lna  7 {TIAN_BREAK_P TIAN_GATE_P TIAN_BREAK_N TIAN_GATE_N}}
    {hoyvec_bias 7 {TIAN_GATE_S TIAN_PO}}
}]]
set probed [file join $workdir cells_tian.spice]
set handle [open $probed w]
puts $handle [join $cells "\n"]
close $handle

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The lightest and heaviest gate loads: every bit of I and Q off, then on.
set codes {0 15}
set bits {VIB0 VIB1 VIB2 VIB3 VQB0 VQB1 VQB2 VQB3}

# operating point of the P half's nmos and pmos, for the log
set amplifier_gm  {}
set amplifier_gds {}
foreach device $amplifiers {
    lassign $device name model
    lappend amplifier_gm  "@m.xdut.xlna.$name.m$model\[gm\]"
    lappend amplifier_gds "@m.xdut.xlna.$name.m$model\[gds\]"
}

# Both halves are driven at once, in antiphase for the differential loop
# and in phase for the common-mode loop. Each loop is read on the P half.
set experiments {}
foreach code $codes {
    foreach source $bits {
        lappend experiments "alter $source dc = [expr {$code ? $vdd : 0}]"
    }
    lappend experiments \
        "op" \
        "print [join $amplifier_gm]" \
        "print [join $amplifier_gds]"
    foreach {mode phase} {dm 180 cm 0} {
        set case ${mode}_code$code
        lappend experiments \
            "alter @VTP\[acmag\] = 1" \
            "alter @VTN\[acmag\] = 1" \
            "alter @VTN\[acphase\] = $phase" \
            "alter @ITP\[acmag\] = 0" \
            "alter @ITN\[acmag\] = 0" \
            "ac dec 40 1e7 5e10" \
            "wrdata $workdir/tian_voltage_$case.txt v(GP) v(BREAK_P)" \
            "alter @VTP\[acmag\] = 0" \
            "alter @VTN\[acmag\] = 0" \
            "alter @ITP\[acmag\] = 1" \
            "alter @ITN\[acmag\] = 1" \
            "alter @ITN\[acphase\] = $phase" \
            "ac dec 40 1e7 5e10" \
            "wrdata $workdir/tian_current_$case.txt i(VTP)" \
            ""
    }
}

# The bias loop is read once, at code 15, because the code moves no node of
# the bias block (both codes gave the same T to four digits at tt). Its
# dominant pole at PO lies in the tens of kHz, so its sweep starts at 10 Hz.
lappend experiments \
    "alter @ITP\[acmag\] = 0" \
    "alter @ITN\[acmag\] = 0" \
    "alter @VTB\[acmag\] = 1" \
    "ac dec 40 10 5e10" \
    "wrdata $workdir/tian_voltage_bias.txt v(BIAS_GATE) v(BIAS_PO)" \
    "alter @VTB\[acmag\] = 0" \
    "alter @ITB\[acmag\] = 1" \
    "ac dec 40 10 5e10" \
    "wrdata $workdir/tian_current_bias.txt i(VTB)"

set deck [file join $workdir stability.sp]
set handle [open $deck w]
puts $handle "hoyvec_lna and hoyvec_bias loop gains by Tian's method, with the chain as load

.include $header
.include $probed

VDD    VDD     0       $vdd

* source, 100 ohm differential, quiet
Vs     emf     0       dc 0  ac 0
ESP    SRCP    0       emf  0  0.5
ESN    SRCN    0       emf  0  -0.5
RSP    SRCP    RFIN_P  50   noisy=0
RSN    SRCN    RFIN_N  50   noisy=0

XDUT   VDD 0 RFIN_P RFIN_N OUTP OUTN
+      P_I_B0 P_I_B1 P_I_B2 P_I_B3 P_I_SGN P_I_SGN_B
+      P_Q_B0 P_Q_B1 P_Q_B2 P_Q_B3 P_Q_SGN P_Q_SGN_B
+      BREAK_P GP BREAK_N GN BIAS_GATE BIAS_PO  hoyvec_tian

* LNA probes
VTP    GP         BREAK_P    dc 0  ac 0
VTN    GN         BREAK_N    dc 0  ac 0
ITP    0          GP         dc 0  ac 0
ITN    0          GN         dc 0  ac 0

* bias probes, at the gate of XMS
VTB    BIAS_GATE  BIAS_PO    dc 0  ac 0
ITB    0          BIAS_GATE  dc 0  ac 0

* control pins, codes set by alter, both signs positive
VIB0   D_I_B0     0  0
VIB1   D_I_B1     0  0
VIB2   D_I_B2     0  0
VIB3   D_I_B3     0  0
VIS    D_I_SGN    0  $vdd
VISB   D_I_SGN_B  0  0
VQB0   D_Q_B0     0  0
VQB1   D_Q_B1     0  0
VQB2   D_Q_B2     0  0
VQB3   D_Q_B3     0  0
VQS    D_Q_SGN    0  $vdd
VQSB   D_Q_SGN_B  0  0

RDI0   D_I_B0     P_I_B0     500
RDI1   D_I_B1     P_I_B1     500
RDI2   D_I_B2     P_I_B2     500
RDI3   D_I_B3     P_I_B3     500
RDIS   D_I_SGN    P_I_SGN    500
RDISB  D_I_SGN_B  P_I_SGN_B  500
RDQ0   D_Q_B0     P_Q_B0     500
RDQ1   D_Q_B1     P_Q_B1     500
RDQ2   D_Q_B2     P_Q_B2     500
RDQ3   D_Q_B3     P_Q_B3     500
RDQS   D_Q_SGN    P_Q_SGN    500
RDQSB  D_Q_SGN_B  P_Q_SGN_B  500

* mixer input model, 100 fF a side and a quiet 1 kohm
XCLP   OUTP  0     sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCLN   OUTN  0     sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
RLOAD  OUTP  OUTN  1k    noisy=0

.control
set wr_singlescale

[join $experiments "\n"]
rusage time
quit
.endc

.end"
close $handle

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

set cases {}
foreach code $codes {
    foreach mode {dm cm} {
        lappend cases ${mode}_code$code
    }
}
foreach case [concat $cases bias] {
    file delete -force [file join $workdir tian_voltage_$case.txt] [file join $workdir tian_current_$case.txt]
}
puts "ngspice log: [deck::simulate $workdir stability.sp]"

# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

set margins {}
foreach case [concat $cases bias] {
    if {[catch {
        set voltage [tian::read_table [file join $workdir tian_voltage_$case.txt] 5]
        set current [tian::read_table [file join $workdir tian_current_$case.txt] 3]
        if {[llength $voltage] != [llength $current]} {
            error "sweeps of $case differ in length"
        }
        set gain($case) [tian::loop_gain $voltage $current]
    } message]} {
        fail $message
    }
}

# An LNA loop of the wrong sign would keep a wide |1 + T|, so each is
# first held to negative feedback at the lowest swept frequency.
foreach case $cases {
    if {[catch {tian::feedback_margin $gain($case)} margin]} {
        fail "LNA loop $case: $margin"
    }
    dict set margins $case $margin
}

if {[catch {
    set worst [tian::worst $margins]
    foreach code $codes {
        set at_100($code) [tian::nearest $gain(dm_code$code) 1e8]
    }
    set bias_margin [tian::modulus_margin $gain(bias)]
    set at_10 [tian::nearest $gain(bias) 10]
    set crossover [tian::crossover $gain(bias)]
} message]} {
    fail $message
}

dict for {case margin} $margins {
    puts [format "modulus_margin_%s = %.4f" $case $margin]
}
foreach code $codes {
    puts [format "loop_gain_dm_code%d_100mhz = %.4f" $code [complex::magnitude $at_100($code)]]
    puts [format "loop_phase_dm_code%d_100mhz_deg = %.2f" $code [complex::degrees $at_100($code)]]
}
puts "worst loop: [lindex $worst 0]"
puts [format "modulus_margin = %.4f" [lindex $worst 1]]

# bias loop
puts [format "bias_loop_gain_10hz_db = %.2f" [expr {20 * log10([complex::magnitude $at_10])}]]
if {$crossover eq ""} {
    puts "bias loop: |T| does not cross 1"
} else {
    lassign $crossover unity phase_margin count
    puts [format "bias_loop_unity_mhz = %.3f" [expr {$unity / 1e6}]]
    puts [format "bias_loop_phase_margin_deg = %.2f" $phase_margin]
    puts [format "bias_loop_crossings = %d" $count]
}
puts [format "bias_loop_margin = %.4f" $bias_margin]
