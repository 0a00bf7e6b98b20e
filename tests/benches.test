# ---------------------------------------------------------------------------
# benches.test    bench scripts on synthetic raw files
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The expected figures follow from the values set in make_cases.tcl.

proc figures_of {output names} {
    lmap name $names {figure $output $name}
}

set chain_options       {--freq 1e9 --start 2e-9 --slot 6e-9 --settle 4e-9}
set compression_options {--freq 1e9 --start 1e-9 --slot 6e-9 --settle 2e-9 --levels 6}
set iip3_options        {--f1 0.95e9 --f2 1.05e9 --from 5e-9 --to 25e-9}

# ---------------------------------------------------------------------------
# ac
# ---------------------------------------------------------------------------

# Worst points: 2.48 GHz for gain, phase error, gain error and control,
# 2.42 GHz for S11.
test ac-1.1 {band figures} -body {
    lassign [run_bench ac [case ac.raw]] status output
    list $status {*}[figures_of $output {max_gain_db rms_phase_error_deg rms_gain_error_db
        gain_control_db s11_db gain_phase_shift_deg}]
} -match within -result {{0 9.2 5.85540 0.50436 13.2 -10.5 8.0} 1e-3}

test ac-1.2 {settings at 2.44 GHz} -body {
    lassign [run_bench ac [case ac.raw]] status output
    figures_of $output {phase_s0_max_deg gain_s1_max_db phase_s1_max_deg gain_s2_min_db
        phase_s3_max_deg phase_s4_min_deg phase_s5_max_deg phase_s6_min_deg}
} -match within -result {{0 11.45 49.5 -2.9 141 177.5 -132 -104.5} 1e-3}

test ac-1.5 {an unchanged repeat of setting 0 reports no change} -body {
    lassign [run_bench ac [case ac.raw]] status output
    figure $output repeat_change_ppm
} -match within -result {0 1e-3}

# In ac_min.raw the max-gain states are exact, and the min-gain errors peak
# at 2.42 GHz at twice sqrt(64 / 7) deg and twice sqrt(1.26 / 8) dB.
test ac-1.6 {min-gain phase and gain errors} -body {
    lassign [run_bench ac [case ac_min.raw]] status output
    list $status {*}[figures_of $output {rms_phase_error_min_deg rms_gain_error_min_db}]
} -match within -result {{0 6.04743 0.79373} 1e-3}

# In ac.raw the min-gain errors are worst at 2.48 GHz, sqrt(532.25 / 7) deg
# and sqrt(0.875 / 8) dB, apart from the max-gain ones.
test ac-1.7 {each pair of errors comes from its own eight settings} -body {
    set found {}
    foreach name {ac.raw ac_min.raw} {
        lassign [run_bench ac [case $name]] status output
        lappend found {*}[figures_of $output {rms_phase_error_deg rms_gain_error_db
            rms_phase_error_min_deg rms_gain_error_min_db}]
    }
    set found
} -match within -result {{5.85540 0.50436 8.71985 0.33072 0 0 6.04743 0.79373} 1e-3}

test ac-1.3 {a repeat of setting 0 that moved fails} -body {
    run_bench ac [case ac_drift.raw]
} -match glob -result {1 {} {ac: setting 0 repeated differs from its first run in v(outp)*}}

test ac-1.4 {a transient is refused} -body {
    run_bench ac [case chain.raw]
} -match glob -result {1 {} {ac: *holds 1 plots where 17 are expected}}

# ---------------------------------------------------------------------------
# chain
# ---------------------------------------------------------------------------

# Max-gain states 3 (phase 16 deg off) and 4 (gain 2.2 dB over the mean)
# and min-gain states 2 (7.9 dB under) and 6 (phase 16 deg off) are out.
test chain-1.1 {settings in place and worst settling} -body {
    lassign [run_bench chain {*}$chain_options [case chain.raw]] status output
    list $status {*}[figures_of $output {settings_in_place settle_worst_ns}]
} -match within -result {{0 12 4.0} 1e-3}

test chain-1.2 {gain and phase of settings} -body {
    lassign [run_bench chain {*}$chain_options [case chain.raw]] status output
    figures_of $output {chain_s0_max_phase_deg chain_s3_max_phase_deg chain_s5_min_phase_deg
        chain_s6_min_phase_deg chain_s7_max_phase_deg}
} -match within -result {{0 151 -122 -106 -59.9} 0.05}

test chain-1.3 {gains of settings} -body {
    lassign [run_bench chain {*}$chain_options [case chain.raw]] status output
    figures_of $output {chain_s0_max_gain_db chain_s2_min_gain_db chain_s4_max_gain_db
        chain_s7_min_gain_db}
} -match within -result {{10 1.6 12.5 -5} 0.01}

test chain-1.4 {a missing option fails} -body {
    run_bench chain --freq 1e9 --start 2e-9 --slot 6e-9 [case chain.raw]
} -result {1 {} {chain: option --settle is missing}}

# ---------------------------------------------------------------------------
# compression
# ---------------------------------------------------------------------------

# State 0 crosses 14 dB between -20 and -15 dBm, state 1 crosses 15 dB
# between -15 and -10 dBm.
test compression-1.1 {P1dB of both states and the worst} -body {
    lassign [run_bench compression {*}$compression_options [case compression.raw]] status output
    list $status {*}[figures_of $output {ip1db_state0_dbm ip1db_state1_dbm ip1db_dbm}]
} -match within -result {{0 -17.2222 -13.75 -17.2222} 0.03}

# Both references lie at -45 dBm, 21 dB under the -24 dBm limit.
test compression-1.3 {margin of the small-signal reference} -body {
    lassign [run_bench compression {*}$compression_options [case compression.raw]] status output
    figure $output reference_margin_db
} -match within -result {21 0.03}

test compression-1.2 {levels that never compress fail} -body {
    run_bench compression --freq 1e9 --start 1e-9 --slot 6e-9 --settle 2e-9 --levels 3 \
        [case compression.raw]
} -match glob -result {1 {} {compression: state 0: gain never falls 1 dB*}}

# ---------------------------------------------------------------------------
# iip3
# ---------------------------------------------------------------------------

# Low side -39.0309 + 40 / 2 dBm, high side -37.4473 + 30.8814 / 2 dBm.
test iip3-1.1 {intercepts of both sides and the worst} -body {
    lassign [run_bench iip3 {*}$iip3_options [case iip3.raw]] status output
    list $status {*}[figures_of $output {iip3_low_dbm iip3_high_dbm iip3_dbm}]
} -match within -result {{0 -19.0309 -22.0066 -22.0066} 0.005}

test iip3-1.2 {a window without whole cycles fails} -body {
    run_bench iip3 --f1 0.95e9 --f2 1.05e9 --from 5e-9 --to 24.5e-9 [case iip3.raw]
} -match glob -result {1 {} {iip3: window 5 to 24.5 ns holds * not a whole number}}

test iip3-1.3 {the raw file defaults to SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $cases_folder
} -body {
    lassign [run_bench iip3 {*}$iip3_options] status output
    list $status [figure $output iip3_dbm]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -match within -result {{0 -22.0066} 0.005}

test iip3-1.4 {no raw file and no SIGNOFF_DIR fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run_bench iip3 {*}$iip3_options
} -cleanup {
    array set env $saved
} -result {1 {} {iip3: no raw file given and SIGNOFF_DIR is not set}}

# ---------------------------------------------------------------------------
# Broken raw files
# ---------------------------------------------------------------------------

set bench_options [dict create ac {} chain $chain_options \
    compression $compression_options iip3 $iip3_options]

dict for {bench options} $bench_options {
    test $bench-2.1 "$bench fails on a truncated raw file" -body {
        run_bench $bench {*}$options [case truncated.raw]
    } -match glob -result "1 {} {$bench: raw file *truncated.raw: plot 1: binary block is truncated*}"

    test $bench-2.2 "$bench fails on a garbled raw file" -body {
        run_bench $bench {*}$options [case garbled.raw]
    } -match glob -result "1 {} {$bench: raw file *garbled.raw: plot 1: garbled header line*}"
}

cleanupTests
