# ==============================================================================
# cmpout_delay.tcl
# Reader of the CMPOUT delays from the decision deck
# ==============================================================================

# {latest earliest} in ns from the file that flow/decision.py writes. Any other
# line, a key given twice or missing, or an earliest after the latest is an
# error, so the flow stops rather than time CMPOUT against a guess.
proc read_cmpout_delays {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set found [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(cmpout_max_ns|cmpout_min_ns) = ([0-9]+\.[0-9]+)$} $line -> key value]
                || [dict exists $found $key]} {
            error "$path: unread line: $line"
        }
        dict set found $key $value
    }

    foreach key {cmpout_max_ns cmpout_min_ns} {
        if {![dict exists $found $key]} {
            error "$path: no $key"
        }
    }
    set latest   [dict get $found cmpout_max_ns]
    set earliest [dict get $found cmpout_min_ns]
    if {$earliest <= 0 || $earliest > $latest} {
        error "$path: earliest $earliest ns against latest $latest ns"
    }
    return [list $latest $earliest]
}
