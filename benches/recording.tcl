# ---------------------------------------------------------------------------
# recording.tcl    file and commit helpers of the run records
# ---------------------------------------------------------------------------

namespace eval recording {
    namespace export fail read_text write_text stamp
}

proc recording::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc recording::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc recording::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# commit and date that a record names
proc recording::stamp {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return [list $commit $date]
}
