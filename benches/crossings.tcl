# ---------------------------------------------------------------------------
# crossings.tcl    short benches at crossed corners, recorded
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source [file join $root benches recording.tcl]
namespace import recording::*

# ---------------------------------------------------------------------------
# Crossings and benches
# ---------------------------------------------------------------------------

# name, process, supply (V), temperature (C), res and cap corner
set crossings {
    ss_hot         ss  1.71   85  high
    ff_low_supply  ff  1.71   85  low
    ff_res_high    ff  1.89   85  high
    ss_res_low     ss  1.71  -40  low
    ff_cold        ff  1.89  -40  low
    sf             sf  1.8    27  typical
    fs             fs  1.8    27  typical
    tt_hot         tt  1.8    85  low
    fs_low_supply  fs  1.71   85  low
}

set benches {ac noise compression power chain settling stability startup lna_ppf margin}

# vm_op probes devices by their schematic names, which the extracted core
# renumbers, so it runs on the schematic.
set schematic vm_op

# signoff refuses a deck that never uses {vdd} at several corners of
# different supply, so the filter-only bench runs once a crossing.
set single ppf_load

# ---------------------------------------------------------------------------
# Scratch configuration
# ---------------------------------------------------------------------------

# The crossings go in a copy of the limits file under build/, because the
# project's own copy must stay identical to the locked one.
set scratch build/crossings
file delete -force $scratch
file mkdir $scratch

set limits [read_text signoff/hoyvec.limits.toml]
append limits "\n# crossings, scratch copy only\n"
set names {}
foreach {name process vdd temp passives} $crossings {
    lappend names $name
    append limits "\n\[\[corner\]\]\n"
    append limits [format "%-7s = \"%s\"\n" name $name]
    append limits [format "%-7s = \"%s\"\n" process $process]
    append limits [format "%-7s = %s\n" vdd $vdd]
    append limits [format "%-7s = %s\n" temp $temp]
    if {$passives ne "typical"} {
        append limits [format "%-7s = \"%s\"\n" res $passives]
        append limits [format "%-7s = \"%s\"\n" cap $passives]
    }
}
write_text $scratch/hoyvec.limits.toml $limits

set config [read_text signoff/hoyvec.toml]
set pattern {(?n)^include\s*=\s*"signoff/hoyvec\.limits\.toml"\s*$}
if {[regsub -all $pattern $config "include = \"$scratch/hoyvec.limits.toml\"" config] != 1} {
    fail "signoff/hoyvec.toml does not include signoff/hoyvec.limits.toml exactly once"
}
write_text $scratch/hoyvec.toml $config

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

lassign [stamp] commit date

set out $scratch/out

# cores for signoff sim, 2 unless JOBS says otherwise
set jobs 2
if {[info exists ::env(JOBS)]} {
    set jobs $::env(JOBS)
}
set commands [list "signoff sim $scratch/hoyvec.toml [join $benches] --corner [join $names ,] -j $jobs --samples 0 --out $out"]
lappend commands "signoff sim $scratch/hoyvec.toml $schematic --corner [join $names ,] -j $jobs --samples 0 --schematic --out $scratch/$schematic"

# the power and settling rows hold at tt alone, so ss and ff are run here for the record
lappend commands "signoff sim $scratch/hoyvec.toml power settling --corner tt,ss,ff -j $jobs --samples 0 --out $scratch/locked"
foreach name $names {
    lappend commands "signoff sim $scratch/hoyvec.toml $single --corner $name --samples 0 --out $scratch/${single}_$name"
}

# wall, user and system seconds of each command, children included
set wall 0.0
set cpu 0.0
set output {}
set statuses {}
foreach command $commands {
    puts $command
    set script "TIMEFORMAT='%R %U %S'; { time $command > $scratch/sim.log 2>&1; } 2> $scratch/time.log"
    set status 0
    if {[catch {exec bash -c $script} message]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set printed [string trimright [read_text $scratch/sim.log]]
    puts $printed
    # signoff sim gives 1 when a row is missed, which the record shows
    if {$status ni {0 1}} {
        fail "signoff sim exited with $status"
    }
    lappend statuses $status
    if {![regexp {^(\S+) (\S+) (\S+)\s*$} [read_text $scratch/time.log] -> real user system]} {
        fail "no run time in $scratch/time.log"
    }
    set wall [expr {$wall + $real}]
    set cpu [expr {$cpu + $user + $system}]
    lappend output $printed
}
set output [join $output \n]

set table  [string trimright [read_text $out/spec/table.md]]
set values [string trimright [read_text $out/spec/values.csv]]

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

set rows {}
foreach {name process vdd temp passives} $crossings {
    lappend rows "| $name | $process | $vdd | $temp | $passives |"
}

set record "# Crossed corners

This file is generated by `benches/crossings.tcl` (`make crossings`) and is rewritten by it, not edited. It was written on $date from commit $commit. Every figure is from the kit's models, on the schematic netlists or, for a block that is drawn, on its extracted layout, as the netlist column of section 4 says. The locked corners tt, ss and ff are signed off by `signoff run` and are not repeated here.

## 1. Crossings

Each crossing below lies inside the specification's supply range of 1.71 to 1.89 V and temperature range of -40 to 85 C. They are corners of a scratch copy of the configuration under `$scratch/`, whose copy of the limits file gains these entries, while the project's own limits copy stays identical to the locked one.

| Crossing | Process | Supply (V) | Temperature (C) | Res and cap |
|---|---|---|---|---|
[join $rows \n]

## 2. Run

The benches were run with the commands below, without mismatch samples, on at most $jobs cores. The supply power and the settling bench are also run at the locked corners, because their rows hold at tt alone. The VM operating-point bench vm_op runs on the schematic, because it probes devices by their schematic names. The filter-only bench ppf_load runs once a crossing, because signoff refuses a deck that never uses the supply at several corners of different supply. The whole run took [format %.0f $wall] s of wall time and [format %.0f $cpu] s of CPU time. The commands exited with [join $statuses {, }] in turn, where 1 means that a row was missed or could not be measured.

```
[join $commands \n]
```

## 3. Rows

The table below is the run's own `spec/table.md`. Because `--corner` takes the place of each row's own corners, rows that the specification states at typical alone, such as supply power, are judged at every crossing too.

$table

## 4. Values at each crossing

The values below are the run's own `spec/values.csv`.

```
$values
```

## 5. Bench output

The output of `signoff sim` below lists every figure that each bench printed, including those that no row judges.

```
$output
```
"
file mkdir runs
write_text runs/crossings.md $record
puts "wrote runs/crossings.md"
