# ---------------------------------------------------------------------------
# margin.tcl    saturation margin of every signal-path device
# ---------------------------------------------------------------------------

# The sign-off netlist is simulated with the top level around it. A drawn
# block comes from its capacitance-only extraction, which leaves the DC point
# as it is. Extraction numbers the devices afresh, so the devices that are
# left out are found by what they connect to, not by their names.

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project benches deck.tcl]
source [file join $project measure netlist.tcl]
namespace import recording::fail recording::read_text recording::write_text

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

set top [file join $project build top hoyvec.spice]
set environment [deck::environment $top]
dict with environment {}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# name, signed I and Q codes, label
set settings {
    max_gain {11 11} "max gain (I +11, Q +11)"
    min_gain {3 0}   "min gain (I +3, Q 0)"
}

# a device counts where it carries more than this
set conducting 1e-6

# VM pins that turn a slice on
set bit_pins {I_B0 I_B1 I_B2 I_B3 Q_B0 Q_B1 Q_B2 Q_B3}

# Every conducting VM slice holds a tail, a pair and two sign devices above
# the threshold, and every block but the filter holds a MOS.
set slice_devices 5
set mos_blocks    {bias lna vm out}
set least_walked  250

# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

# lines without comments, continuations joined, "a = b" closed up
proc netlist_lines {path} {
    if {[catch {netlist::lines $path} lines]} {
        fail $lines
    }
    return [lmap line $lines {regsub -all {\s*=\s*} $line =}]
}

# Reads the subcircuits of a file and of the files that it includes into
# cells: lower-case name -> {ports lines}, each line a list of words.
proc read_cells {path} {
    global cells
    set inside ""
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.include .inc}} {
            if {$inside ne ""} {
                fail "$path includes a file inside subcircuit $inside"
            }
            read_cells [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
        } elseif {$first eq ".subckt"} {
            if {$inside ne ""} {
                fail "$path defines a subcircuit inside $inside"
            }
            set inside [string tolower [lindex $words 1]]
            if {[dict exists $cells $inside]} {
                fail "subcircuit $inside is defined twice"
            }
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            dict set cells $inside [dict create ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$first in {.param .end}} {
            continue
        } elseif {[string index $first 0] eq "."} {
            fail "$path holds \"$line\", which the walk cannot follow"
        } elseif {$inside ne ""} {
            dict update cells $inside cell {
                dict lappend cell lines $words
            }
        }
    }
}

# an X line as {name nodes model}
proc instance {words cell} {
    set nodes [lmap word [lrange $words 1 end] {
        if {[string first = $word] >= 0} continue
        set word
    }]
    if {[llength $nodes] < 2} {
        fail "instance [lindex $words 0] of $cell names no subcircuit"
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [string tolower [lindex $nodes end]]]
}

proc is_mos {model} {
    return [regexp {^sky130_fd_pr__(?:\w+_)?[np]fet_} $model]
}

# ---------------------------------------------------------------------------
# Walk
# ---------------------------------------------------------------------------

# A net is {key label}. The key is the net's lower-case name at the highest
# level that it reaches, and the label its name inside its own block.
proc resolve {node path nets} {
    set lower [string tolower $node]
    if {$lower eq "0"} {
        return {0 0}
    }
    if {[dict exists $nets $lower]} {
        return [dict get $nets $lower]
    }
    set inner [join [lrange [split $path .] 1 end] .]
    set label [expr {$inner eq "" ? $node : "$inner.$node"}]
    set key   [expr {$path eq "" ? $lower : "$path.$lower"}]
    return [list $key $label]
}

# Every MOS below cell as a dict of path, block, type, model and the nets
# d, g and s. The ports of each top-level block go to block_ports.
proc walk {cell path block nets} {
    global cells block_ports
    set devices {}
    foreach words [dict get $cells $cell lines] {
        set letter [string tolower [string index [lindex $words 0] 0]]
        if {$letter eq "m"} {
            fail "$cell holds the M element [lindex $words 0], which has no kit device name"
        }
        if {$letter ne "x"} {
            continue
        }
        lassign [instance $words $cell] name nodes model
        set name [string tolower $name]
        set here [expr {$path eq "" ? $name : "$path.$name"}]
        set actual [lmap node $nodes {resolve $node $path $nets}]

        if {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $actual]} {
                fail "$cell instance $name gives [llength $actual] nets to $model, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $actual {
                if {$block eq ""} {
                    set net [list [lindex $net 0] $port]
                }
                dict set inner [string tolower $port] $net
            }
            set owner $block
            if {$block eq ""} {
                set owner [regsub {^hoyvec_} $model ""]
                if {[info exists block_ports($owner)]} {
                    fail "hoyvec holds block $owner twice"
                }
                set block_ports($owner) $inner
            }
            lappend devices {*}[walk $model $here $owner $inner]
        } elseif {[is_mos $model]} {
            if {[llength $actual] != 4} {
                fail "$cell instance $name gives [llength $actual] nets to $model, which has 4"
            }
            lappend devices [dict create path $here block [expr {$block eq "" ? "top" : $block}] \
                type [expr {[string match *pfet* $model] ? "p" : "n"}] model $model \
                d [lindex $actual 0] g [lindex $actual 1] s [lindex $actual 2]]
        } elseif {![string match sky130_fd_pr__* $model]} {
            fail "$cell instance $name uses $model, which is neither a subcircuit nor a kit device"
        }
    }
    return $devices
}

set cells [dict create]
read_cells $netlist
read_cells $top
if {![dict exists $cells hoyvec]} {
    fail "$top does not define hoyvec"
}
set ports [list VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N {*}$deck::pins]
if {[string toupper [dict get $cells hoyvec ports]] ne $ports} {
    fail "hoyvec has the ports [dict get $cells hoyvec ports], expected $ports"
}

set devices [walk hoyvec "" "" [dict create]]
if {[llength $devices] < $least_walked} {
    fail "the walk from hoyvec found [llength $devices] MOS, expected $least_walked or more"
}
set walked_blocks [lsort -unique [lmap device $devices {dict get $device block}]]
foreach block $mos_blocks {
    if {$block ni $walked_blocks} {
        fail "the walk from hoyvec found no MOS in block $block"
    }
}

# ---------------------------------------------------------------------------
# Devices left out
# ---------------------------------------------------------------------------

proc port_key {block port} {
    global block_ports
    set lower [string tolower $port]
    if {![info exists block_ports($block)] || ![dict exists $block_ports($block) $lower]} {
        fail "block $block has no port $port"
    }
    return [lindex [dict get $block_ports($block) $lower] 0]
}

set bit_keys [lmap pin $bit_pins {port_key vm $pin}]
set bias_vss [port_key bias VSS]
set bias_port_keys [lmap {port net} $block_ports(bias) {lindex $net 0}]

# The start-up node is the one that a pfet with its gate on VSS pulls up
# (SU in the schematic). This holds once the bias is drawn, where the node
# keeps no name unless it is labelled.
set startup_nodes [dict create]
foreach device $devices {
    if {[dict get $device block] ne "bias" || [dict get $device type] ne "p"
            || [lindex [dict get $device g] 0] ne $bias_vss} {
        continue
    }
    foreach terminal {d s} {
        lassign [dict get $device $terminal] key label
        if {$key ni $bias_port_keys} {
            dict set startup_nodes $key $label
        }
    }
}
if {[dict size $startup_nodes] == 0} {
    fail "hoyvec_bias holds no inner net pulled up by a pfet with its gate on VSS,\
        which marks the start-up node"
}
if {[dict size $startup_nodes] > 1} {
    fail "hoyvec_bias holds [dict size $startup_nodes] inner nets pulled up by a pfet with its\
        gate on VSS ([join [dict values $startup_nodes] {, }]), expected the start-up node alone"
}
lassign $startup_nodes startup_node startup_label

# Bit switches run in triode by design and give switch_drop_mv instead. The
# slice pull-ups are off while their slices conduct, dummies carry nothing,
# and the start-up devices are off or in triode once the bias has started.
proc role {device} {
    global bit_keys startup_node
    set nets [lmap terminal {d g s} {lindex [dict get $device $terminal] 0}]
    if {[llength [lsort -unique $nets]] == 1} {
        return dummy
    }
    set block [dict get $device block]
    if {$block eq "vm" && [lindex $nets 1] in $bit_keys} {
        return [expr {[dict get $device type] eq "n" ? "switch" : "pull-up"}]
    }
    if {$block eq "bias" && $startup_node in $nets} {
        return start-up
    }
    return ""
}

set roles [dict create]
set startup_paths {}
foreach device $devices {
    set role [role $device]
    dict lappend roles $role [dict get $device path]
    if {$role eq "start-up"} {
        lappend startup_paths [dict get $device path]
    }
}
foreach role {switch pull-up start-up} {
    if {![dict exists $roles $role]} {
        fail "the walk from hoyvec found no $role device"
    }
}
if {[llength $startup_paths] < 2} {
    fail "only $startup_paths connects to the start-up node $startup_label"
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# ngspice name of a kit MOS
proc device_name {device} {
    return "m.xdut.[dict get $device path].m[dict get $device model]"
}

# Values go to their own file, because the log interleaves ngspice's notes
# with its printed lines.
set values_file [file join $workdir margin_values.txt]
file delete -force $values_file

set experiments {"set num_threads=1" "echo margin values > margin_values.txt"}
foreach {setting codes label} $settings {
    lappend experiments {*}[deck::code_alters {*}$codes $vdd] "op" \
        "echo margin setting $setting >> margin_values.txt"
    foreach device $devices {
        set name [device_name $device]
        lappend experiments "print @$name\[id\] @$name\[vds\] @$name\[vdsat\] >> margin_values.txt"
    }
}
lappend experiments "echo margin end >> margin_values.txt"

write_text [file join $workdir margin.sp] "hoyvec operating point at the heaviest and lightest settings

.include $header
.include $netlist
.include $top

VDD    VDD  0  $vdd

* 100 ohm differential source at zero EMF
[deck::source 0 {dc 0}]

XDUT   VDD 0 inp inn outp outn [deck::pin_ports]  hoyvec

* mixer input
[deck::mixer_load outp outn]

* control pins through the 500 ohm drivers, decoupled inside hoyvec
[deck::pin_drivers 0]

[deck::control $experiments]

.end
"

deck::simulate $workdir margin.sp

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

# values: setting,name,quantity -> number
set setting ""
set ended 0
foreach line [split [read_text $values_file] \n] {
    set line [string trim $line]
    if {$line eq "" || $line eq "margin values"} {
        continue
    }
    if {[regexp {^margin setting (\S+)$} $line -> setting]} {
        continue
    }
    if {$line eq "margin end"} {
        set ended 1
        continue
    }
    if {$setting eq "" || $ended
            || ![regexp {^@(\S+)\[(id|vds|vdsat)\]\s*=\s*(\S+)$} $line -> name quantity value]} {
        fail "unexpected line in $values_file: $line"
    }
    if {![string is double -strict $value]} {
        fail "$name\[$quantity\] at $setting reads \"$value\", not a number"
    }
    set values($setting,[string tolower $name],$quantity) $value
}
if {!$ended} {
    fail "$values_file ends before the last setting"
}

# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

# Drain and source as the device runs, since an extracted device may name
# them the other way round. vds reads positive for either type in forward
# operation.
proc describe {device vds} {
    lassign [list [dict get $device d] [dict get $device s]] drain source
    if {$vds < 0} {
        lassign [list $drain $source] source drain
    }
    return "[dict get $device path] (drain [lindex $drain 1],\
        gate [lindex [dict get $device g] 1], source [lindex $source 1])"
}

# worst: block -> {margin description setting}
set worst [dict create]
set drop ""
set counts {}
foreach {setting codes label} $settings {
    set counted [dict create]
    foreach device $devices {
        set name [device_name $device]
        foreach quantity {id vds vdsat} {
            if {![info exists values($setting,[string tolower $name],$quantity)]} {
                fail "no $quantity of $name at $setting in $values_file"
            }
            set $quantity $values($setting,[string tolower $name],$quantity)
        }
        if {abs($id) <= $conducting} {
            continue
        }
        set role [role $device]
        if {$role eq "switch" && ($drop eq "" || abs($vds) > $drop)} {
            set drop [expr {abs($vds)}]
        }
        if {$role ne ""} {
            continue
        }
        set margin [expr {abs($vds) - abs($vdsat)}]
        set block [dict get $device block]
        dict incr counted $block
        if {![dict exists $worst $block] || $margin < [lindex [dict get $worst $block] 0]} {
            dict set worst $block [list $margin [describe $device $vds] $setting]
        }
    }

    foreach block $mos_blocks {
        if {![dict exists $counted $block]} {
            fail "no device of block $block conducts at $setting"
        }
    }
    set slices [expr {abs([lindex $codes 0]) + abs([lindex $codes 1])}]
    if {[dict get $counted vm] < $slice_devices * $slices} {
        fail "[dict get $counted vm] VM devices conduct at $setting, expected\
            [expr {$slice_devices * $slices}] or more for $slices slices"
    }
    lappend counts "devices counted at $label: [join [lmap {block count} $counted {string cat $block " " $count}] {, }]"
}
if {$drop eq ""} {
    fail "no bit switch conducts in either setting"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set labels [dict create]
foreach {setting codes label} $settings {
    dict set labels $setting $label
}

# figures print only once every check has passed
set left_out {}
foreach {role label} {dummy dummies switch "bit switches" pull-up pull-ups start-up start-up} {
    set count [expr {[dict exists $roles $role] ? [llength [dict get $roles $role]] : 0}]
    lappend left_out "$label $count"
}
set lines [list \
    "devices walked from hoyvec: [llength $devices] MOS" \
    "devices left out: [join $left_out {, }]" \
    "start-up devices on node $startup_label: [join $startup_paths {, }]" \
    {*}$counts]
set overall ""
foreach block [lsort [dict keys $worst]] {
    lassign [dict get $worst $block] margin description setting
    lappend lines [format "margin_%s_mv = %.1f" $block [expr {1000 * $margin}]]
    lappend lines "worst $block device: $description at [dict get $labels $setting]"
    if {$overall eq "" || $margin < $overall} {
        set overall $margin
    }
}
lappend lines [format "switch_drop_mv = %.1f" [expr {1000 * $drop}]]
lappend lines [format "margin_mv = %.1f" [expr {1000 * $overall}]]
puts [join $lines \n]
