# Readers for the flow's own logs and constraints

proc fail { message } {
    puts stderr "flow report: $message"
    exit 1
}

proc read_text { path } {
    if { ![file readable $path] } { fail "missing $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The router prints a count after every pass, so the last one stands
proc route_violations { log_text } {
    set counts [regexp -all -inline {Number of violations = (\d+)} $log_text]
    if { [llength $counts] == 0 } { fail "no violation count in the route log" }
    return [lindex $counts end]
}

# The smaller of the early and late margins, in percent
proc derate_pct { sdc_text } {
    if { ![regexp -line {^set_timing_derate -early ([0-9.]+)\s*$} $sdc_text -> early]
         || ![regexp -line {^set_timing_derate -late ([0-9.]+)\s*$} $sdc_text -> late] } {
        fail "no early and late derate in the final constraints"
    }
    return [format %.2f [expr { 100.0 * min(1.0 - $early, $late - 1.0) }]]
}
